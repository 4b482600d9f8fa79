* two trid_x1 drivers on one busload, read by a cmux2_x1, on ideal inputs at the tt levels

.param t2h = {vdd - 0.20}
.param t2l = {vdd - 0.45}

VCC VCC 0 {vdd}
VBUS VCCB 0 {vdd}
VS1 S1 0 {vdd}
VS1N S1_N 0 {vdd - 0.40}

* enables, data and the mux select, ideal sources at the tt levels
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

* strip 1, driver 1 and the bus's loads
Xre1a VCC 0 B1 S01 S01_N S1 S1_N ringend
Xb1 VCC 0 B1 S01 S01_N S1 S1_N bias
Xs1 VCC 0 B1 S01 S01_N S1 S1_N E1 E1_N selbuf
Xt1 VCC 0 B1 S01 S01_N S1 S1_N D1 D1_N BY BY_N BYSH trid_x1
Xl VCCB 0 B1 S01 S01_N S1 S1_N BY BY_N BYSH busload
Xre1b VCC 0 B1 S01 S01_N S1 S1_N ringend

* strip 2, driver 2
Xre2a VCC 0 B2 S02 S02_N S1 S1_N ringend
Xb2 VCC 0 B2 S02 S02_N S1 S1_N bias
Xs2 VCC 0 B2 S02 S02_N S1 S1_N E2 E2_N selbuf
Xt2 VCC 0 B2 S02 S02_N S1 S1_N D2 D2_N BY BY_N BYSH trid_x1
Xre2b VCC 0 B2 S02 S02_N S1 S1_N ringend

* strip 3, the mux reading the bus on A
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
* the bus lines themselves, one driver on
let bvd = v(by) - v(by_n)
meas tran bvd1 FIND bvd AT=1.9n
meas tran bvd2 FIND bvd AT=3.9n
meas tran bvd3 FIND bvd AT=5.9n
meas tran bvd4 FIND bvd AT=7.9n
let vbc_t1q2 = v(d1_n) - v(by)
meas tran chk_vbc_t1q2 MAX vbc_t1q2 FROM=4n TO=5.9n
let drv1_pass = min(vd1, -vd2)
let drv2_pass = min(-vd3, vd4)
let line1_pass = min(bvd1, -bvd2)
let line2_pass = min(-bvd3, bvd4)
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
echo "line1_pass = $&line1_pass"
echo "line2_pass = $&line2_pass"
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
