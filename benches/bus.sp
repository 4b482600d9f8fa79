* bexlay bus: two trid_x1 drivers on one busload, read by a cmux2_x1
*
* The project's functional test of the tri-state class (architecture
* section 7, logic; design review O2 and T1; second review cases 1 and 2).
* Tracks join by abutment, so each driver sits in a strip of its own and
* is enabled through that strip's selbuf; the mux sits in a third strip.
* Every strip has its own bias cell on its own BIAS track:
*   strip 1  ringend | bias | selbuf | trid_x1 (driver 1) | busload | ringend
*   strip 2  ringend | bias | selbuf | trid_x1 (driver 2) | ringend
*   strip 3  ringend | bias | selbuf | cmux2_x1 | ringend
* The bus lines BY, BY_N and the bus's Rsh node BYSH join driver 1,
* driver 2 and busload; BY, BY_N are cmux2_x1's input A, A_N. busload's VCC
* pin is on a source of its own, VBUS at vdd, so that the bus's whole
* supply current is read there: trid_x1 draws nothing from its own VCC pin
* (design review T2). signoff supplies the models, the temperature, {vdd}
* and the cells (its extraction, or the schematics with --schematic).
*
* Inputs, ideal sources with 20 ps edges at the level plan (docs/headroom.md,
* section 1 "The result"): Type II high vdd - 0.20 V, low vdd - 0.45 V.
*   EN1 (selbuf A of strip 1): 1 until 4 ns, then 0. trid_x1 is enabled
*     while its strip's S0 is 1, and S0 = A of selbuf.
*   EN2 (strip 2): 0 until 4 ns, 1 from 4 to 8 ns, then 0. At 4 ns driver 1
*     goes off and driver 2 on at the same instant: the handover.
*   SM (strip 3, the mux's select, Y = S0 ? B : A): 0 until 10 ns, then 1.
*   D1 (driver 1's A): 1 until 2 ns, then 0.
*   D2 (driver 2's A): 0 until 6 ns, then 1. Both drivers hold 0 at the
*     handover, the worst case: with both on, both tails would pass one
*     load (design review T1).
*   DB (the mux's B, ideal): 1 until 12 ns, then 0.
* S1 = vdd, S1_N = vdd - 0.40 V in every strip. Each output of cmux2_x1
* carries 10 fF to VEE.
*
* Windows, sampled 0.1 ns before each ends:
*   1.9 ns  driver 1 on, D1 = 1, mux on A: Y high     3.9 ns  D1 = 0: Y low
*   5.9 ns  driver 2 on, D2 = 0: Y low                7.9 ns  D2 = 1: Y high
*   9.9 ns  both drivers off: the idle bus, mux on A (not judged)
*   11.9 ns both off, mux on B, DB = 1: Y high       13.9 ns DB = 0: Y low
* Figures (V, uA):
*   drv1_pass   the smaller of V(Y) - V(Y_N) at 1.9 ns and V(Y_N) - V(Y) at
*               3.9 ns: the mux passes driver 1's data
*   drv2_pass   the smaller of V(Y_N) - V(Y) at 5.9 ns and V(Y) - V(Y_N) at
*               7.9 ns: driver 2's data
*   idle_depth_min, idle_depth_max   vdd less V(BY) and V(BY_N) at 9.9 ns,
*               the smaller and the larger: both lines of the idle bus sit
*               at a Type II high, vdd - 0.20 V in the plan
*   pass_b      the smaller of V(Y) - V(Y_N) at 11.9 ns and V(Y_N) - V(Y) at
*               13.9 ns: the mux passes B with the idle bus on its A
*   swing_b     V(Y) at 11.9 ns less V(Y) at 13.9 ns, and V(Y_N) at 13.9 ns
*               less V(Y_N) at 11.9 ns, the smaller
*   ibus_on_ua, ibus_idle_ua   the bus's supply current at busload's VCC
*               pin (VBUS), mean over 1 to 3.9 ns and 8.5 to 9.9 ns
*   ibus_pp_ua  its peak-to-peak over the handover, 4 to 5.9 ns
*   bysh_on, bysh_idle   vdd less V(BYSH) at 3.9 ns and 9.9 ns
*   t1_vds_min, t2_vds_min   the least drain voltage of each driver's tail
*               (probed as v(xt1.t), v(xt2.t)) over 1 to 14 ns;
*               t1_vds_on, t2_vds_on the same while the driver is on and
*               settled (3.9 ns and 7.9 ns)
*   chk_vbc_t1q2  V(D1_N) - V(BY), driver 1's Q2 base less its collector as
*               the ports name them, its largest from 4 to 5.9 ns: a second
*               reading, by ngspice, of one device's figure that
*               scripts/bus_post.py computes from the raw file
* The run writes bus_tran.raw (every node voltage and VBUS's current,
* binary) and bus_list.txt (the expanded listing) into its folder;
* scripts/bus_post.py finds every npn13G2 there and prints vbc_fwd_max and
* vce_max over the whole run, hand_vbc_max over the handover (4 to 5.9 ns)
* and settle_ps, the time from 4 ns until the bus's differential voltage
* stays within 2 % of its value at 5.9 ns. Every npn13G2 terminal is
* measured, and ngspice cannot name the extraction's nodes before the run,
* so every node voltage is saved; no device current is.

.param t2h = {vdd - 0.20}
.param t2l = {vdd - 0.45}

VCC VCC 0 {vdd}
VBUS VCCB 0 {vdd}
VS1 S1 0 {vdd}
VS1N S1_N 0 {vdd - 0.40}

VE1 E1 0 PWL(0 {t2h} 4n {t2h} 4.02n {t2l})
VE1N E1_N 0 PWL(0 {t2l} 4n {t2l} 4.02n {t2h})
VE2 E2 0 PWL(0 {t2l} 4n {t2l} 4.02n {t2h} 8n {t2h} 8.02n {t2l})
VE2N E2_N 0 PWL(0 {t2h} 4n {t2h} 4.02n {t2l} 8n {t2l} 8.02n {t2h})
VSM SM 0 PWL(0 {t2l} 10n {t2l} 10.02n {t2h})
VSMN SM_N 0 PWL(0 {t2h} 10n {t2h} 10.02n {t2l})
VD1 D1 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l})
VD1N D1_N 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h})
VD2 D2 0 PWL(0 {t2l} 6n {t2l} 6.02n {t2h})
VD2N D2_N 0 PWL(0 {t2h} 6n {t2h} 6.02n {t2l})
VDB DB 0 PWL(0 {t2h} 12n {t2h} 12.02n {t2l})
VDBN DB_N 0 PWL(0 {t2l} 12n {t2l} 12.02n {t2h})

* Strip 1: driver 1 and the bus's loads.
Xre1a VCC 0 B1 S01 S01_N S1 S1_N ringend
Xb1 VCC 0 B1 S01 S01_N S1 S1_N bias
Xs1 VCC 0 B1 S01 S01_N S1 S1_N E1 E1_N selbuf
Xt1 VCC 0 B1 S01 S01_N S1 S1_N D1 D1_N BY BY_N BYSH trid_x1
Xl VCCB 0 B1 S01 S01_N S1 S1_N BY BY_N BYSH busload
Xre1b VCC 0 B1 S01 S01_N S1 S1_N ringend

* Strip 2: driver 2.
Xre2a VCC 0 B2 S02 S02_N S1 S1_N ringend
Xb2 VCC 0 B2 S02 S02_N S1 S1_N bias
Xs2 VCC 0 B2 S02 S02_N S1 S1_N E2 E2_N selbuf
Xt2 VCC 0 B2 S02 S02_N S1 S1_N D2 D2_N BY BY_N BYSH trid_x1
Xre2b VCC 0 B2 S02 S02_N S1 S1_N ringend

* Strip 3: the mux, A from the bus, B ideal.
Xre3a VCC 0 B3 S03 S03_N S1 S1_N ringend
Xb3 VCC 0 B3 S03 S03_N S1 S1_N bias
Xs3 VCC 0 B3 S03 S03_N S1 S1_N SM SM_N selbuf
Xm VCC 0 B3 S03 S03_N S1 S1_N BY BY_N DB DB_N Y Y_N cmux2_x1
Xre3b VCC 0 B3 S03 S03_N S1 S1_N ringend
CY Y 0 10f
CYN Y_N 0 10f

.control
set num_threads=1
tran 1p 14n 0 2p
let vd = v(y) - v(y_n)
meas tran vd1 FIND vd AT=1.9n
meas tran vd2 FIND vd AT=3.9n
meas tran vd3 FIND vd AT=5.9n
meas tran vd4 FIND vd AT=7.9n
meas tran vd6 FIND vd AT=11.9n
meas tran vd7 FIND vd AT=13.9n
meas tran y6 FIND v(y) AT=11.9n
meas tran y7 FIND v(y) AT=13.9n
meas tran yn6 FIND v(y_n) AT=11.9n
meas tran yn7 FIND v(y_n) AT=13.9n
meas tran vccv FIND v(vcc) AT=1n
meas tran by5 FIND v(by) AT=9.9n
meas tran byn5 FIND v(by_n) AT=9.9n
meas tran bysh2 FIND v(bysh) AT=3.9n
meas tran bysh5 FIND v(bysh) AT=9.9n
meas tran ibon AVG i(vbus) FROM=1n TO=3.9n
meas tran ibidle AVG i(vbus) FROM=8.5n TO=9.9n
meas tran ibmax MAX i(vbus) FROM=4n TO=5.9n
meas tran ibmin MIN i(vbus) FROM=4n TO=5.9n
meas tran t1min MIN v(xt1.t) FROM=1n TO=14n
meas tran t2min MIN v(xt2.t) FROM=1n TO=14n
meas tran t1dc FIND v(xt1.t) AT=3.9n
meas tran t2dc FIND v(xt2.t) AT=7.9n
let vbc_t1q2 = v(d1_n) - v(by)
meas tran chk_vbc_t1q2 MAX vbc_t1q2 FROM=4n TO=5.9n
let drv1_pass = min(vd1, -vd2)
let drv2_pass = min(-vd3, vd4)
let idle_depth_min = vccv - max(by5, byn5)
let idle_depth_max = vccv - min(by5, byn5)
let pass_b = min(vd6, -vd7)
let swing_b = min(y6 - y7, yn7 - yn6)
let ibus_on_ua = -ibon * 1e6
let ibus_idle_ua = -ibidle * 1e6
let ibus_pp_ua = (ibmax - ibmin) * 1e6
let bysh_on = vccv - bysh2
let bysh_idle = vccv - bysh5
echo "drv1_pass = $&drv1_pass"
echo "drv2_pass = $&drv2_pass"
echo "idle_depth_min = $&idle_depth_min"
echo "idle_depth_max = $&idle_depth_max"
echo "pass_b = $&pass_b"
echo "swing_b = $&swing_b"
echo "ibus_on_ua = $&ibus_on_ua"
echo "ibus_idle_ua = $&ibus_idle_ua"
echo "ibus_pp_ua = $&ibus_pp_ua"
echo "bysh_on = $&bysh_on"
echo "bysh_idle = $&bysh_idle"
echo "t1_vds_min = $&t1min"
echo "t2_vds_min = $&t2min"
echo "t1_vds_on = $&t1dc"
echo "t2_vds_on = $&t2dc"
echo "chk_vbc_t1q2 = $&chk_vbc_t1q2"
set filetype=binary
write bus_tran.raw
listing e > bus_list.txt
.endc

.end
