* two trid_x1 drivers on one busload, read by a cmux2_x1, their inputs from a driver strip of cmux2_x1

.param t2h = {vdd - 0.20}
.param t2l = {vdd - 0.45}

VCC VCC 0 {vdd}
VS1 S1 0 {vdd}
VS1N S1_N 0 {vdd - 0.40}

* enables, data and the mux select, ideal sources at the tt levels
VE1 E1 0 PWL(0 {t2h} 4n {t2h} 4.02n {t2l})
VE1N E1_N 0 PWL(0 {t2l} 4n {t2l} 4.02n {t2h})
VE2 E2 0 PWL(0 {t2l} 4n {t2l} 4.02n {t2h} 8n {t2h} 8.02n {t2l})
VE2N E2_N 0 PWL(0 {t2h} 4n {t2h} 4.02n {t2l} 8n {t2l} 8.02n {t2h})
VSM SM 0 PWL(0 {t2l} 10n {t2l} 10.02n {t2h})
VSMN SM_N 0 PWL(0 {t2h} 10n {t2h} 10.02n {t2l})
* driver 1's data D; driver 2's data DB, the complement of D at each window
* of the enabled driver, 0 for both at the handover of 4 ns, equal over the
* idle bus from 9 ns, and the mux's B from 10 ns
VD D 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l} 6n {t2l} 6.02n {t2h})
VDN D_N 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h} 6n {t2h} 6.02n {t2l})
VDB DB 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h} 3n {t2h} 3.02n {t2l} 5n {t2l} 5.02n {t2h} 7n {t2h} 7.02n {t2l} 9n {t2l} 9.02n {t2h} 12n {t2h} 12.02n {t2l})
VDBN DB_N 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l} 3n {t2l} 3.02n {t2h} 5n {t2h} 5.02n {t2l} 7n {t2l} 7.02n {t2h} 9n {t2h} 9.02n {t2l} 12n {t2l} 12.02n {t2h})

* driver strip: five cmux2_x1 pass the ideal sources on at the library's levels
VDS DS 0 {t2l}
VDSN DS_N 0 {t2h}
VHB HB 0 {t2h}
VHBN HB_N 0 {t2l}
Xd_re1 VCC 0 DBIAS DS0 DS0_N S1 S1_N ringend
Xd_bias VCC 0 DBIAS DS0 DS0_N S1 S1_N bias
Xd_sb VCC 0 DBIAS DS0 DS0_N S1 S1_N DS DS_N selbuf
Xd_e1 VCC 0 DBIAS DS0 DS0_N S1 S1_N E1 E1_N HB HB_N LE1 LE1_N cmux2_x1
Xd_e2 VCC 0 DBIAS DS0 DS0_N S1 S1_N E2 E2_N HB HB_N LE2 LE2_N cmux2_x1
Xd_sm VCC 0 DBIAS DS0 DS0_N S1 S1_N SM SM_N HB HB_N LSM LSM_N cmux2_x1
Xd_d VCC 0 DBIAS DS0 DS0_N S1 S1_N D D_N HB HB_N LD LD_N cmux2_x1
Xd_db VCC 0 DBIAS DS0 DS0_N S1 S1_N DB DB_N HB HB_N LDB LDB_N cmux2_x1
Xd_re2 VCC 0 DBIAS DS0 DS0_N S1 S1_N ringend

* the bus, its supply current read at busload's VCC pin
VBUS VCCB 0 {vdd}

* strip 1, driver 1 and the bus's loads
Xl_re1a VCC 0 LB1 LS01 LS01_N S1 S1_N ringend
Xl_b1 VCC 0 LB1 LS01 LS01_N S1 S1_N bias
Xl_s1 VCC 0 LB1 LS01 LS01_N S1 S1_N LE1 LE1_N selbuf
Xl_t1 VCC 0 LB1 LS01 LS01_N S1 S1_N LD LD_N BY BY_N BYSH trid_x1
Xl_l VCCB 0 LB1 LS01 LS01_N S1 S1_N BY BY_N BYSH busload
Xl_re1b VCC 0 LB1 LS01 LS01_N S1 S1_N ringend

* strip 2, driver 2
Xl_re2a VCC 0 LB2 LS02 LS02_N S1 S1_N ringend
Xl_b2 VCC 0 LB2 LS02 LS02_N S1 S1_N bias
Xl_s2 VCC 0 LB2 LS02 LS02_N S1 S1_N LE2 LE2_N selbuf
Xl_t2 VCC 0 LB2 LS02 LS02_N S1 S1_N LDB LDB_N BY BY_N BYSH trid_x1
Xl_re2b VCC 0 LB2 LS02 LS02_N S1 S1_N ringend

* strip 3, the mux reading the bus on A
Xl_re3a VCC 0 LB3 LS03 LS03_N S1 S1_N ringend
Xl_b3 VCC 0 LB3 LS03 LS03_N S1 S1_N bias
Xl_s3 VCC 0 LB3 LS03 LS03_N S1 S1_N LSM LSM_N selbuf
Xl_m VCC 0 LB3 LS03 LS03_N S1 S1_N BY BY_N LDB LDB_N LY LY_N cmux2_x1
Xl_re3b VCC 0 LB3 LS03 LS03_N S1 S1_N ringend
CLY LY 0 10f
CLYN LY_N 0 10f

.control
set num_threads=1
tran 1p 14n 0 2p
meas tran vccv FIND v(vcc) AT=1n

* the mux passes each driver, then B over the idle bus
let lvd = v(ly) - v(ly_n)
meas tran lvd1 FIND lvd AT=1.9n
meas tran lvd2 FIND lvd AT=3.9n
meas tran lvd3 FIND lvd AT=5.9n
meas tran lvd4 FIND lvd AT=7.9n
meas tran lvd6 FIND lvd AT=11.9n
meas tran lvd7 FIND lvd AT=13.9n
meas tran lout6 FIND v(ly) AT=11.9n
meas tran lout7 FIND v(ly) AT=13.9n
meas tran loutn6 FIND v(ly_n) AT=11.9n
meas tran loutn7 FIND v(ly_n) AT=13.9n
meas tran lby5 FIND v(by) AT=9.9n
meas tran lbyn5 FIND v(by_n) AT=9.9n
meas tran lt1min MIN v(xl_t1.t) FROM=1n TO=14n
meas tran lt2min MIN v(xl_t2.t) FROM=1n TO=14n
meas tran libon AVG i(vbus) FROM=1n TO=3.9n
meas tran libmax MAX i(vbus) FROM=4n TO=4.9n
meas tran libmin MIN i(vbus) FROM=4n TO=4.9n
meas tran ldh FIND v(ld) AT=1.9n
* the bus lines themselves, one driver on
let bvd = v(by) - v(by_n)
meas tran bvd1 FIND bvd AT=1.9n
meas tran bvd2 FIND bvd AT=2.9n
meas tran bvd3 FIND bvd AT=5.9n
meas tran bvd4 FIND bvd AT=7.9n
let drv1_pass = min(lvd1, -lvd2)
let drv2_pass = min(lvd3, -lvd4)
let line1_pass = min(bvd1, -bvd2)
let line2_pass = min(bvd3, -bvd4)
let idle_depth_min = vccv - max(lby5, lbyn5)
let idle_depth_max = vccv - min(lby5, lbyn5)
let pass_b = min(lvd6, -lvd7)
let swing_b = min(lout6 - lout7, loutn7 - loutn6)
let ibus_on_ua = -libon * 1e6
let ibus_pp_ua = (libmax - libmin) * 1e6
let high_depth = vccv - ldh
* enable crossings of the two strips at the handover, and the mux select at 10 ns
let le1x = v(ls01) - v(ls01_n)
let le2x = v(ls02) - v(ls02_n)
let lsmx = v(ls03) - v(ls03_n)
meas tran tle1 WHEN le1x=0 FALL=1 FROM=4n TO=5n
meas tran tle2 WHEN le2x=0 RISE=1 FROM=4n TO=5n
meas tran tlsm WHEN lsmx=0 RISE=1 FROM=10n TO=11n
meas tran vle1 FIND v(ls01) AT=$&tle1
meas tran vle2 FIND v(ls02) AT=$&tle2
meas tran vlsm FIND v(ls03) AT=$&tlsm
let en1_cross_depth = vccv - vle1
let en2_cross_depth = vccv - vle2
let sm_cross_depth = vccv - vlsm
let handover_gap_ps = (tle2 - tle1) * 1e12

echo "drv1_pass = $&drv1_pass"
echo "drv2_pass = $&drv2_pass"
echo "line1_pass = $&line1_pass"
echo "line2_pass = $&line2_pass"
echo "idle_depth_min = $&idle_depth_min"
echo "idle_depth_max = $&idle_depth_max"
echo "pass_b = $&pass_b"
echo "swing_b = $&swing_b"
echo "ibus_on_ua = $&ibus_on_ua"
echo "ibus_pp_ua = $&ibus_pp_ua"
echo "t1_vds_min = $&lt1min"
echo "t2_vds_min = $&lt2min"
echo "high_depth = $&high_depth"
echo "en1_cross_depth = $&en1_cross_depth"
echo "en2_cross_depth = $&en2_cross_depth"
echo "sm_cross_depth = $&sm_cross_depth"
echo "handover_gap_ps = $&handover_gap_ps"
set filetype=binary
write bus_tran.raw
listing e > bus_list.txt
.endc

.end
