* bexlay bias: tail current of replica tails on the BIAS track (operating point)
*
* The bias cell (rppd R1 from VCC to BIAS, diode-connected sg13_lv_nmos M1)
* drives BIAS. Each replica is one CML cell's tail: k x M1 with k = 1
* (w = 16u, l = 1u, ng = 8, as M1). The level plan is docs/headroom.md's:
* Type II high 0.20 V below VCC, swing 0.25 V, common mode 0.325 V below VCC.
*   XMT1  the strip's lowest tail drain: selbuf's, at the emitter of an
*         npn13G2 (Nx = 1) whose base sits at the Type II common mode,
*         VCC - 0.325 V (selbuf's common-base transistors, architecture
*         section 2). The HBT makes VBE true at each corner.
*   XMT2  the same tail with its drain 0.2 V higher, for sat_ratio.
*   XMT3  the strip's highest tail drain: a clamped pair's emitter node, at
*         the emitter of an npn13G2 whose base is at VCC (a Type I high).
* signoff supplies the models, temperature and the bias cell
* (build/xschem/bias.spice with --schematic).
*
* Figures: itail_ua (XMT1 drain current, uA), iref_ua (current from VCC into
* the bias cell, uA), vbias (V), tail_vds (XMT3's VDS, the highest, V),
* tail_vds_min (XMT1's VDS, V), tail_vgs (V), sat_ratio (XMT1's current over
* XMT2's: I at VDS / I at VDS + 0.2 V).

VCC VCC 0 {vdd}
* The bias cell has its own feed, so that its current reads apart.
VIB VCC VCCB 0
* Select tracks: not used by bias, held at VCC - 0.4 V (a Type I low).
VS0 S0 0 {vdd-0.4}
VS0N S0_N 0 {vdd-0.4}
VS1 S1 0 {vdd-0.4}
VS1N S1_N 0 {vdd-0.4}

Xbias VCCB 0 BIAS S0 S0_N S1 S1_N bias

* Lowest tail drain: selbuf's emitter node.
VBW BW 0 {vdd-0.325}
XQW VCC BW D1 0 npn13G2 Nx=1 le=0.9u we=0.07u
VD1 D1 D1M 0
XMT1 D1M BIAS 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1
ED2 D2 0 D1 0 1
VOFF D2P D2 0.2
VD2 D2P D2M 0
XMT2 D2M BIAS 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1

* Highest tail drain: a clamped pair's emitter node.
XQC VCC VCC D3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMT3 D3 BIAS 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1

.control
op
let itail = i(VD1)*1e6
let itail2 = i(VD2)*1e6
let iref = i(VIB)*1e6
let vb = v(BIAS)
let vds = v(D3)
let vdsmin = v(D1)
let vgs = v(BIAS)
let sat = itail/itail2
echo "itail_ua = $&itail"
echo "iref_ua = $&iref"
echo "vbias = $&vb"
echo "tail_vds = $&vds"
echo "tail_vds_min = $&vdsmin"
echo "tail_vgs = $&vgs"
echo "sat_ratio = $&sat"
.endc

.end
