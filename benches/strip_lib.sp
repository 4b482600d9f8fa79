* strip of four cmux2_x1 on one selbuf, its inputs from a driver strip of cmux2_x1

.param t2h = {vdd - 0.20}
.param t2l = {vdd - 0.45}

VCC VCC 0 {vdd}
VS1 S1 0 {vdd}
VS1N S1_N 0 {vdd - 0.40}

* select and data, ideal sources at the tt levels
VSEL SEL 0 PWL(0 {t2l} 4n {t2l} 4.02n {t2h} 8n {t2h} 8.02n {t2l} 10n {t2l} 10.02n {t2h} 12n {t2h} 12.02n {t2l} 13n {t2l})
VSELN SEL_N 0 PWL(0 {t2h} 4n {t2h} 4.02n {t2l} 8n {t2l} 8.02n {t2h} 10n {t2h} 10.02n {t2l} 12n {t2l} 12.02n {t2h} 13n {t2h})
VDA DA 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l} 6n {t2l} 6.02n {t2h} 13n {t2h})
VDAN DA_N 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h} 6n {t2h} 6.02n {t2l} 13n {t2l})
* B follows not A until 9 ns, then equals A across the select edges of 10 and 12 ns
VDB DB 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h} 6n {t2h} 6.02n {t2l} 9n {t2l} 9.02n {t2h} 13n {t2h})
VDBN DB_N 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l} 6n {t2l} 6.02n {t2h} 9n {t2h} 9.02n {t2l} 13n {t2l})

* driver strip: three cmux2_x1 pass the ideal sources on at the library's levels
VDS DS 0 {t2l}
VDSN DS_N 0 {t2h}
VHB HB 0 {t2h}
VHBN HB_N 0 {t2l}
Xd_re1 VCC 0 DBIAS DS0 DS0_N S1 S1_N ringend
Xd_bias VCC 0 DBIAS DS0 DS0_N S1 S1_N bias
Xd_sb VCC 0 DBIAS DS0 DS0_N S1 S1_N DS DS_N selbuf
Xd_sel VCC 0 DBIAS DS0 DS0_N S1 S1_N SEL SEL_N HB HB_N LSEL LSEL_N cmux2_x1
Xd_da VCC 0 DBIAS DS0 DS0_N S1 S1_N DA DA_N HB HB_N LDA LDA_N cmux2_x1
Xd_db VCC 0 DBIAS DS0 DS0_N S1 S1_N DB DB_N HB HB_N LDB LDB_N cmux2_x1
Xd_re2 VCC 0 DBIAS DS0 DS0_N S1 S1_N ringend

* the strip at selbuf's load limit: four cmux2_x1 on one selbuf
Xl_re1 VCC 0 LBIAS LS0 LS0_N S1 S1_N ringend
Xl_bias VCC 0 LBIAS LS0 LS0_N S1 S1_N bias
Xl_sb VCC 0 LBIAS LS0 LS0_N S1 S1_N LSEL LSEL_N selbuf
Xl_mux1 VCC 0 LBIAS LS0 LS0_N S1 S1_N LDA LDA_N LDB LDB_N LY1 LY1_N cmux2_x1
Xl_mux2 VCC 0 LBIAS LS0 LS0_N S1 S1_N LDA LDA_N LDB LDB_N LY2 LY2_N cmux2_x1
Xl_mux3 VCC 0 LBIAS LS0 LS0_N S1 S1_N LDA LDA_N LDB LDB_N LY3 LY3_N cmux2_x1
Xl_mux4 VCC 0 LBIAS LS0 LS0_N S1 S1_N LDA LDA_N LDB LDB_N LY LY_N cmux2_x1
Xl_re2 VCC 0 LBIAS LS0 LS0_N S1 S1_N ringend
CLY1 LY1 0 10f
CLY1N LY1_N 0 10f
CLY2 LY2 0 10f
CLY2N LY2_N 0 10f
CLY3 LY3 0 10f
CLY3N LY3_N 0 10f
CLY LY 0 10f
CLYN LY_N 0 10f

.control
set num_threads=1
tran 1p 13n 0 2p
meas tran vccv FIND v(vcc) AT=1n

* outputs of the last cmux2_x1
let lvd = v(ly) - v(ly_n)
meas tran lvd1 FIND lvd AT=1.9n
meas tran lvd2 FIND lvd AT=3.9n
meas tran lvd3 FIND lvd AT=5.9n
meas tran lvd4 FIND lvd AT=7.9n
meas tran lout1 FIND v(ly) AT=1.9n
meas tran lout2 FIND v(ly) AT=3.9n
meas tran lout3 FIND v(ly) AT=5.9n
meas tran lout4 FIND v(ly) AT=7.9n
meas tran lout5 FIND v(ly) AT=9.9n
meas tran loutn1 FIND v(ly_n) AT=1.9n
meas tran loutn2 FIND v(ly_n) AT=3.9n
meas tran loutn3 FIND v(ly_n) AT=5.9n
meas tran loutn4 FIND v(ly_n) AT=7.9n
meas tran loutn5 FIND v(ly_n) AT=9.9n
let pass_a = min(lvd1, -lvd2)
let pass_b = min(lvd3, -lvd4)
let lswing_y = min(lout1, min(lout3, lout5)) - max(lout2, lout4)
let lswing_yn = min(loutn2, loutn4) - max(loutn1, max(loutn3, loutn5))
let swing_min = min(lswing_y, lswing_yn)
meas tran ls0lo FIND v(ls0) AT=3.9n
meas tran ls0hi FIND v(ls0) AT=5.9n
let s0_high_depth = vccv - ls0hi
let s0_low_depth = vccv - ls0lo
let lvs0 = v(ls0) - v(ls0_n)
let lvsel = v(lsel) - v(lsel_n)
meas tran tlsel WHEN lvsel=0 RISE=1 FROM=3.9n TO=5n
meas tran tls0x WHEN lvs0=0 RISE=1 FROM=3.9n TO=5n
let sel_delay_ps = (tls0x - tlsel) * 1e12
let ls20 = ls0lo + 0.2 * (ls0hi - ls0lo)
let ls80 = ls0lo + 0.8 * (ls0hi - ls0lo)
meas tran tls20 WHEN v(ls0)=$&ls20 RISE=1 FROM=3.9n TO=6n
meas tran tls80 WHEN v(ls0)=$&ls80 RISE=1 FROM=3.9n TO=6n
let s0_rise_ps = (tls80 - tls20) * 1e12
meas tran lsbc_min MIN v(xl_sb.c) FROM=1n TO=10n
meas tran lsbd_min MIN v(xl_sb.d) FROM=1n TO=10n
let sb_tail_vds_min = min(lsbc_min, lsbd_min)
let leqvbc = v(lda) - v(ly_n)
meas tran equal_vbc_max MAX leqvbc FROM=9.5n TO=13n
meas tran leqy FIND v(ly) AT=11.9n
meas tran leqyn FIND v(ly_n) AT=11.9n
let equal_pass = leqy - leqyn
meas tran ltx10 WHEN lvs0=0 RISE=1 FROM=10n TO=11n
meas tran ltx12 WHEN lvs0=0 FALL=1 FROM=12n TO=13n
meas tran lvx10 FIND v(ls0) AT=$&ltx10
meas tran lvx12 FIND v(ls0) AT=$&ltx12
meas tran ldah FIND v(lda) AT=9.9n
meas tran ldal FIND v(lda) AT=3.9n
let cross_depth = vccv - min(lvx10, lvx12)
let high_depth = vccv - ldah
let low_depth = vccv - ldal
let cross_under = cross_depth - high_depth

echo "pass_a = $&pass_a"
echo "pass_b = $&pass_b"
echo "swing_min = $&swing_min"
echo "s0_high_depth = $&s0_high_depth"
echo "s0_low_depth = $&s0_low_depth"
echo "sel_delay_ps = $&sel_delay_ps"
echo "s0_rise_ps = $&s0_rise_ps"
echo "sb_tail_vds_min = $&sb_tail_vds_min"
echo "equal_vbc_max = $&equal_vbc_max"
echo "equal_pass = $&equal_pass"
echo "cross_depth = $&cross_depth"
echo "high_depth = $&high_depth"
echo "low_depth = $&low_depth"
echo "cross_under = $&cross_under"
set filetype=binary
write strip_tran.raw
listing e > strip_list.txt
.endc

.end
