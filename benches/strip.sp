* strip of ringend, bias, selbuf and cmux2_x1 on ideal inputs at the tt levels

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

* the strip
Xre1 VCC 0 BIAS S0 S0_N S1 S1_N ringend
Xbias VCC 0 BIAS S0 S0_N S1 S1_N bias
Xsb VCC 0 BIAS S0 S0_N S1 S1_N SEL SEL_N selbuf
Xmux VCC 0 BIAS S0 S0_N S1 S1_N DA DA_N DB DB_N Y Y_N cmux2_x1
Xre2 VCC 0 BIAS S0 S0_N S1 S1_N ringend
CY Y 0 10f
CYN Y_N 0 10f

.control
set num_threads=1
tran 1p 13n 0 2p
meas tran vccv FIND v(vcc) AT=1n

let vd = v(y) - v(y_n)
meas tran vd1 FIND vd AT=1.9n
meas tran vd2 FIND vd AT=3.9n
meas tran vd3 FIND vd AT=5.9n
meas tran vd4 FIND vd AT=7.9n
meas tran vd5 FIND vd AT=9.9n
meas tran y1 FIND v(y) AT=1.9n
meas tran y2 FIND v(y) AT=3.9n
meas tran y3 FIND v(y) AT=5.9n
meas tran y4 FIND v(y) AT=7.9n
meas tran y5 FIND v(y) AT=9.9n
meas tran yn1 FIND v(y_n) AT=1.9n
meas tran yn2 FIND v(y_n) AT=3.9n
meas tran yn3 FIND v(y_n) AT=5.9n
meas tran yn4 FIND v(y_n) AT=7.9n
meas tran yn5 FIND v(y_n) AT=9.9n
meas tran s0lo FIND v(s0) AT=3.9n
meas tran s0hi FIND v(s0) AT=5.9n
meas tran s0nhi FIND v(s0_n) AT=3.9n
meas tran s0nlo FIND v(s0_n) AT=5.9n
let pass_a = min(vd1, -vd2)
let pass_b = min(vd3, -vd4)
let swing_y = min(y1, min(y3, y5)) - max(y2, y4)
let swing_yn = min(yn2, yn4) - max(yn1, max(yn3, yn5))
let swing_min = min(swing_y, swing_yn)
let s0_high_depth = vccv - s0hi
let s0_low_depth = vccv - s0lo
let s0n_high_depth = vccv - s0nhi
let s0n_low_depth = vccv - s0nlo
let s0mid = (s0lo + s0hi) / 2
let s0nmid = (s0nlo + s0nhi) / 2
meas tran ts0r WHEN v(s0)=$&s0mid RISE=1 FROM=4n TO=6n
meas tran ts0nf WHEN v(s0_n)=$&s0nmid FALL=1 FROM=4n TO=6n
meas tran ts0f WHEN v(s0)=$&s0mid FALL=1 FROM=8n TO=10n
meas tran ts0nr WHEN v(s0_n)=$&s0nmid RISE=1 FROM=8n TO=10n
let skew_rise_ps = (ts0r - ts0nf) * 1e12
let skew_fall_ps = (ts0f - ts0nr) * 1e12
let skew_max_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let vsel = v(sel) - v(sel_n)
let vs0 = v(s0) - v(s0_n)
meas tran tsel WHEN vsel=0 RISE=1 FROM=3.9n TO=5n
meas tran ts0x WHEN vs0=0 RISE=1 FROM=3.9n TO=5n
let sel_delay_ps = (ts0x - tsel) * 1e12
let s20 = s0lo + 0.2 * (s0hi - s0lo)
let s80 = s0lo + 0.8 * (s0hi - s0lo)
meas tran ts20 WHEN v(s0)=$&s20 RISE=1 FROM=3.9n TO=6n
meas tran ts80 WHEN v(s0)=$&s80 RISE=1 FROM=3.9n TO=6n
let s0_rise_ps = (ts80 - ts20) * 1e12
meas tran sbc_dc FIND v(xsb.c) AT=3.9n
meas tran sbd_dc FIND v(xsb.d) AT=3.9n
meas tran sbc_min MIN v(xsb.c) FROM=1n TO=10n
meas tran sbd_min MIN v(xsb.d) FROM=1n TO=10n
meas tran vbias_dc FIND v(bias) AT=3.9n
let sb_tail_vds_dc = min(sbc_dc, sbd_dc)
let sb_tail_vds_min = min(sbc_min, sbd_min)
let eqvbc = v(da) - v(y_n)
meas tran equal_vbc_max MAX eqvbc FROM=9.5n TO=13n
meas tran eqy FIND v(y) AT=11.9n
meas tran eqyn FIND v(y_n) AT=11.9n
let equal_pass = eqy - eqyn
* select crossing against the data high, select edges of 10 and 12 ns
meas tran tx10 WHEN vs0=0 RISE=1 FROM=10n TO=11n
meas tran tx12 WHEN vs0=0 FALL=1 FROM=12n TO=13n
meas tran vx10 FIND v(s0) AT=$&tx10
meas tran vx12 FIND v(s0) AT=$&tx12
meas tran dah FIND v(da) AT=9.9n
let cross_depth = vccv - min(vx10, vx12)
let high_depth = vccv - dah
let cross_under = cross_depth - high_depth

echo "pass_a = $&pass_a"
echo "pass_b = $&pass_b"
echo "swing_y = $&swing_y"
echo "swing_yn = $&swing_yn"
echo "swing_min = $&swing_min"
echo "s0_high_depth = $&s0_high_depth"
echo "s0_low_depth = $&s0_low_depth"
echo "s0n_high_depth = $&s0n_high_depth"
echo "s0n_low_depth = $&s0n_low_depth"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "sel_delay_ps = $&sel_delay_ps"
echo "s0_rise_ps = $&s0_rise_ps"
echo "sb_tail_vds_dc = $&sb_tail_vds_dc"
echo "sb_tail_vds_min = $&sb_tail_vds_min"
echo "sb_tail_vgs = $&vbias_dc"
echo "equal_vbc_max = $&equal_vbc_max"
echo "equal_pass = $&equal_pass"
echo "cross_depth = $&cross_depth"
echo "high_depth = $&high_depth"
echo "cross_under = $&cross_under"
set filetype=binary
write strip_tran.raw
listing e > strip_list.txt
.endc

.end
