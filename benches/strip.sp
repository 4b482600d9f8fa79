* bexlay strip: ringend | bias | selbuf | cmux2_x1 | ringend, simulated whole
*
* The first strip of the library (architecture section 4: a strip reads
* ringend | bias | selbuf | cells ... | ringend). The five cells share the
* rails and the five tracks as abutment joins them: every instance below
* sits on the same VCC, VEE (node 0), BIAS, S0, S0_N, S1 and S1_N nets.
* BIAS comes from the bias cell; S0 and S0_N from selbuf, whose outputs are
* the Type I select pair that cmux2_x1's clamps read. signoff supplies the
* models, the temperature, {vdd} and the cells (its extraction, or the
* schematic netlists with --schematic).
*
* Inputs, ideal sources with 20 ps edges at the level plan (docs/headroom.md,
* section 1 "The result"): Type II high vdd - 0.20 V, low vdd - 0.45 V.
*   SEL (selbuf A; SEL_N on A_N): 0 before 4 ns, 1 from 4 to 8 ns, 0 from
*     8 to 10 ns, 1 from 10 to 12 ns, 0 after. S0 = SEL, so cmux2_x1
*     passes A, then B from 4 ns, A from 8 ns, B from 10 ns, A from 12 ns.
*   DA (cmux2_x1 A; DA_N on A_N): 1 before 2 ns, 0 from 2 to 6 ns, 1 after.
*   DB (cmux2_x1 B; DB_N on B_N): not DA until 9 ns, so that a select stuck
*     either way shows; from 9 ns DB = DA = 1, so the select edges of
*     10 ns and 12 ns hand the output from one pair to the other with
*     equal data: both pairs pull Y_N while the select crosses over.
*   S1 = vdd, S1_N = vdd - 0.40 V: the second select level, unused here.
* Each output of cmux2_x1 carries 10 fF to VEE.
*
* Windows, sampled 0.1 ns before each ends (Y = S0 ? B : A):
*   1.9 ns  S0 = 0, A = 1: Y high       3.9 ns  S0 = 0, A = 0: Y low
*   5.9 ns  S0 = 1, B = 1: Y high       7.9 ns  S0 = 1, B = 0: Y low
*   9.9 ns  S0 = 0, A = 1: Y high       11.9 ns S0 = 1, B = 1: Y high
* Figures (V, ps):
*   pass_a      the smaller of V(Y) - V(Y_N) at 1.9 ns and V(Y_N) - V(Y) at
*               3.9 ns: positive and at least the swing when A passes
*   pass_b      the same at 5.9 ns and 7.9 ns, for B
*   swing_y     V(Y)'s least high (1.9, 5.9, 9.9 ns) less its greatest low
*               (3.9, 7.9 ns); swing_yn the same for Y_N, highs and lows
*               exchanged; swing_min the smaller of the two
*   s0_high_depth, s0_low_depth   vdd less S0 at 5.9 ns and at 3.9 ns;
*               s0n_high_depth, s0n_low_depth the same for S0_N
*   skew_rise_ps  at the select edge of 4 ns: the time S0 crosses the middle
*               of its two levels (3.9 ns and 5.9 ns) less the time S0_N
*               crosses the middle of its own; skew_fall_ps the same at
*               the edge of 8 ns; skew_max_ps the larger magnitude
*   sel_delay_ps  from SEL crossing SEL_N (4 ns edge) to S0 crossing S0_N
*   sb_tail_vds_dc  selbuf's lower tail drain (its emitter nodes C and D,
*               probed as v(xsb.c), v(xsb.d)) at 3.9 ns; sb_tail_vds_min the
*               least over 1 to 10 ns; sb_tail_vgs the BIAS track at 3.9 ns.
*               For comparison with the tail bench's tail_vds_min and
*               tail_vgs (benches/tail.sp), which model this node.
*   equal_vbc_max  the largest V(DA) - V(Y_N) from 9.5 to 13 ns: the
*               base-collector forward bias of Q1 and Q3 (bases A and B,
*               both high, collectors on Y_N) over the two select edges
*               with equal data
*   equal_pass  V(Y) - V(Y_N) at 11.9 ns (B = 1 passed)
* The run writes strip_tran.raw (every node, binary) and strip_list.txt (the
* expanded listing) into its folder; scripts/strip_post.py finds every
* npn13G2 there and prints vbc_fwd_max and vce_max, the largest V(b) - V(c)
* and V(c) - V(e) of any HBT at any time point of the run.

.param t2h = {vdd - 0.20}
.param t2l = {vdd - 0.45}

VCC VCC 0 {vdd}
VS1 S1 0 {vdd}
VS1N S1_N 0 {vdd - 0.40}

VSEL SEL 0 PWL(0 {t2l} 4n {t2l} 4.02n {t2h} 8n {t2h} 8.02n {t2l} 10n {t2l} 10.02n {t2h} 12n {t2h} 12.02n {t2l} 13n {t2l})
VSELN SEL_N 0 PWL(0 {t2h} 4n {t2h} 4.02n {t2l} 8n {t2l} 8.02n {t2h} 10n {t2h} 10.02n {t2l} 12n {t2l} 12.02n {t2h} 13n {t2h})
VDA DA 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l} 6n {t2l} 6.02n {t2h} 13n {t2h})
VDAN DA_N 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h} 6n {t2h} 6.02n {t2l} 13n {t2l})
VDB DB 0 PWL(0 {t2l} 2n {t2l} 2.02n {t2h} 6n {t2h} 6.02n {t2l} 9n {t2l} 9.02n {t2h} 13n {t2h})
VDBN DB_N 0 PWL(0 {t2h} 2n {t2h} 2.02n {t2l} 6n {t2l} 6.02n {t2h} 9n {t2h} 9.02n {t2l} 13n {t2l})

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
meas tran vccv FIND v(vcc) AT=1n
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
echo "sb_tail_vds_dc = $&sb_tail_vds_dc"
echo "sb_tail_vds_min = $&sb_tail_vds_min"
echo "sb_tail_vgs = $&vbias_dc"
echo "equal_vbc_max = $&equal_vbc_max"
echo "equal_pass = $&equal_pass"
set filetype=binary
write strip_tran.raw
listing e > strip_list.txt
.endc

.end
