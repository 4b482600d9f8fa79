* bexlay bias: tail current of a replica tail on the BIAS track (operating point)
*
* The bias cell (rppd R1 from VCC to BIAS, diode-connected sg13_lv_nmos M1)
* drives BIAS. XMT1 is a replica of one CML cell's tail: k x M1 with k = 1
* (w = 16u, l = 1u, ng = 8, as M1). Its drain is held at {vdd} - 1.03 V, the
* current-switch emitter node (VCC - 0.2 V - VBE, VBE about 0.83 V at 300 uA,
* 27 C). XMT2 is the same replica with its drain 0.2 V higher, for the
* saturation figure. signoff supplies the models, temperature and the bias
* cell (build/xschem/bias.spice with --schematic).
*
* Figures: itail_ua (XMT1 drain current, uA), iref_ua (current from VCC into
* the bias cell, uA), vbias (V), tail_vds (V), tail_vgs (V), sat_ratio
* (I at tail_vds / I at tail_vds + 0.2 V).

VCC VCC 0 {vdd}
* Select tracks: not used by bias, held at a harmless level, VCC - 0.4 V.
VS0 S0 0 {vdd-0.4}
VS0N S0_N 0 {vdd-0.4}
VS1 S1 0 {vdd-0.4}
VS1N S1_N 0 {vdd-0.4}

Xbias VCC 0 BIAS S0 S0_N S1 S1_N bias

* Replica tails, k = 1.
VD1 D1 0 {vdd-1.03}
XMT1 D1 BIAS 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1
VD2 D2 0 {vdd-0.83}
XMT2 D2 BIAS 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1

.control
op
let itail = -i(VD1)*1e6
let itail2 = -i(VD2)*1e6
let iref = -i(VCC)*1e6
let vb = v(BIAS)
let vds = v(D1)
let vgs = v(BIAS)
let sat = itail/itail2
echo "itail_ua = $&itail"
echo "iref_ua = $&iref"
echo "vbias = $&vb"
echo "tail_vds = $&vds"
echo "tail_vgs = $&vgs"
echo "sat_ratio = $&sat"
.endc

.end
