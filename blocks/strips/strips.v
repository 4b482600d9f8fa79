// strips: the first routed block of the bexlay strip library (architecture
// section 7, "Routed block"). A 4:1 selection of CML data in which one of
// the four inputs is a two-driver bus:
//
//   bus = en0 ? e0 : en1 ? e1 : idle (the bus's Type II high, both lines)
//   y   = sel1 ? (sel0 ? bus : d2) : (sel0 ? d1 : d0)
//
// At most one of en0 and en1 is high. Every signal is a differential pair
// X / X_N (X high and X_N low for 1); the select and enable inputs enter
// through each strip's selbuf, which drives the strip's S0/S0_N tracks.
//
// Four strips, one a row (blocks/strips/strips.txt places them):
//   st0  ringend | bias | selbuf (sel0) | cmux2_x1 (d0, d1) | cmux2_x1 (d2, bus) | ringend
//   st1  ringend | bias | selbuf (sel1) | cmux2_x1 (m0, m1) | ringend
//   st2  ringend | bias | selbuf (en0)  | trid_x1 (e0) | busload | ringend
//   st3  ringend | bias | selbuf (en1)  | trid_x1 (e1) | ringend
// Each strip has its own BIAS, S0, S0_N, S1 and S1_N nets, named
// stN_bias, stN_s0, stN_s0_n, stN_s1, stN_s1_n: they run on the frame's
// Metal3 tracks and are joined by abutment, so the placement marks them
// special and the router leaves them alone. S1 and S1_N have no driver in
// these strips (no cell here reads them; they wait for selbuf_s1).
//
// The differential pairs, for the routed-length figures of docs/block.md
// (scripts/block/figures.py reads these lines):
// pair: d0 d0_n
// pair: d1 d1_n
// pair: d2 d2_n
// pair: e0 e0_n
// pair: e1 e1_n
// pair: sel0 sel0_n
// pair: sel1 sel1_n
// pair: en0 en0_n
// pair: en1 en1_n
// pair: m0 m0_n
// pair: m1 m1_n
// pair: bus bus_n
// pair: y y_n
module strips (VCC, VEE,
               d0, d0_n, d1, d1_n, d2, d2_n, e0, e0_n, e1, e1_n,
               sel0, sel0_n, sel1, sel1_n, en0, en0_n, en1, en1_n,
               y, y_n);
  inout VCC;
  inout VEE;
  input d0, d0_n, d1, d1_n, d2, d2_n, e0, e0_n, e1, e1_n;
  input sel0, sel0_n, sel1, sel1_n, en0, en0_n, en1, en1_n;
  output y, y_n;

  wire m0, m0_n, m1, m1_n, bus, bus_n, bus_sh;
  wire st0_bias, st0_s0, st0_s0_n, st0_s1, st0_s1_n;
  wire st1_bias, st1_s0, st1_s0_n, st1_s1, st1_s1_n;
  wire st2_bias, st2_s0, st2_s0_n, st2_s1, st2_s1_n;
  wire st3_bias, st3_s0, st3_s0_n, st3_s1, st3_s1_n;

  // st0: the first level of the 4:1, selected by sel0.
  ringend  st0_end_l (.VCC(VCC), .VEE(VEE), .BIAS(st0_bias), .S0(st0_s0), .S0_N(st0_s0_n), .S1(st0_s1), .S1_N(st0_s1_n));
  bias     st0_bias0 (.VCC(VCC), .VEE(VEE), .BIAS(st0_bias), .S0(st0_s0), .S0_N(st0_s0_n), .S1(st0_s1), .S1_N(st0_s1_n));
  selbuf   st0_sel   (.VCC(VCC), .VEE(VEE), .BIAS(st0_bias), .S0(st0_s0), .S0_N(st0_s0_n), .S1(st0_s1), .S1_N(st0_s1_n),
                      .A(sel0), .A_N(sel0_n));
  cmux2_x1 st0_mux_a (.VCC(VCC), .VEE(VEE), .BIAS(st0_bias), .S0(st0_s0), .S0_N(st0_s0_n), .S1(st0_s1), .S1_N(st0_s1_n),
                      .A(d0), .A_N(d0_n), .B(d1), .B_N(d1_n), .Y(m0), .Y_N(m0_n));
  cmux2_x1 st0_mux_b (.VCC(VCC), .VEE(VEE), .BIAS(st0_bias), .S0(st0_s0), .S0_N(st0_s0_n), .S1(st0_s1), .S1_N(st0_s1_n),
                      .A(d2), .A_N(d2_n), .B(bus), .B_N(bus_n), .Y(m1), .Y_N(m1_n));
  ringend  st0_end_r (.VCC(VCC), .VEE(VEE), .BIAS(st0_bias), .S0(st0_s0), .S0_N(st0_s0_n), .S1(st0_s1), .S1_N(st0_s1_n));

  // st1: the second level, selected by sel1.
  ringend  st1_end_l (.VCC(VCC), .VEE(VEE), .BIAS(st1_bias), .S0(st1_s0), .S0_N(st1_s0_n), .S1(st1_s1), .S1_N(st1_s1_n));
  bias     st1_bias0 (.VCC(VCC), .VEE(VEE), .BIAS(st1_bias), .S0(st1_s0), .S0_N(st1_s0_n), .S1(st1_s1), .S1_N(st1_s1_n));
  selbuf   st1_sel   (.VCC(VCC), .VEE(VEE), .BIAS(st1_bias), .S0(st1_s0), .S0_N(st1_s0_n), .S1(st1_s1), .S1_N(st1_s1_n),
                      .A(sel1), .A_N(sel1_n));
  cmux2_x1 st1_mux   (.VCC(VCC), .VEE(VEE), .BIAS(st1_bias), .S0(st1_s0), .S0_N(st1_s0_n), .S1(st1_s1), .S1_N(st1_s1_n),
                      .A(m0), .A_N(m0_n), .B(m1), .B_N(m1_n), .Y(y), .Y_N(y_n));
  ringend  st1_end_r (.VCC(VCC), .VEE(VEE), .BIAS(st1_bias), .S0(st1_s0), .S0_N(st1_s0_n), .S1(st1_s1), .S1_N(st1_s1_n));

  // st2: the bus's first driver, enabled by en0, and the bus's one busload.
  ringend  st2_end_l (.VCC(VCC), .VEE(VEE), .BIAS(st2_bias), .S0(st2_s0), .S0_N(st2_s0_n), .S1(st2_s1), .S1_N(st2_s1_n));
  bias     st2_bias0 (.VCC(VCC), .VEE(VEE), .BIAS(st2_bias), .S0(st2_s0), .S0_N(st2_s0_n), .S1(st2_s1), .S1_N(st2_s1_n));
  selbuf   st2_sel   (.VCC(VCC), .VEE(VEE), .BIAS(st2_bias), .S0(st2_s0), .S0_N(st2_s0_n), .S1(st2_s1), .S1_N(st2_s1_n),
                      .A(en0), .A_N(en0_n));
  trid_x1  st2_drv   (.VCC(VCC), .VEE(VEE), .BIAS(st2_bias), .S0(st2_s0), .S0_N(st2_s0_n), .S1(st2_s1), .S1_N(st2_s1_n),
                      .A(e0), .A_N(e0_n), .Y(bus), .Y_N(bus_n), .YSH(bus_sh));
  busload  st2_load  (.VCC(VCC), .VEE(VEE), .BIAS(st2_bias), .S0(st2_s0), .S0_N(st2_s0_n), .S1(st2_s1), .S1_N(st2_s1_n),
                      .Y(bus), .Y_N(bus_n), .YSH(bus_sh));
  ringend  st2_end_r (.VCC(VCC), .VEE(VEE), .BIAS(st2_bias), .S0(st2_s0), .S0_N(st2_s0_n), .S1(st2_s1), .S1_N(st2_s1_n));

  // st3: the bus's second driver, enabled by en1.
  ringend  st3_end_l (.VCC(VCC), .VEE(VEE), .BIAS(st3_bias), .S0(st3_s0), .S0_N(st3_s0_n), .S1(st3_s1), .S1_N(st3_s1_n));
  bias     st3_bias0 (.VCC(VCC), .VEE(VEE), .BIAS(st3_bias), .S0(st3_s0), .S0_N(st3_s0_n), .S1(st3_s1), .S1_N(st3_s1_n));
  selbuf   st3_sel   (.VCC(VCC), .VEE(VEE), .BIAS(st3_bias), .S0(st3_s0), .S0_N(st3_s0_n), .S1(st3_s1), .S1_N(st3_s1_n),
                      .A(en1), .A_N(en1_n));
  trid_x1  st3_drv   (.VCC(VCC), .VEE(VEE), .BIAS(st3_bias), .S0(st3_s0), .S0_N(st3_s0_n), .S1(st3_s1), .S1_N(st3_s1_n),
                      .A(e1), .A_N(e1_n), .Y(bus), .Y_N(bus_n), .YSH(bus_sh));
  ringend  st3_end_r (.VCC(VCC), .VEE(VEE), .BIAS(st3_bias), .S0(st3_s0), .S0_N(st3_s0_n), .S1(st3_s1), .S1_N(st3_s1_n));
endmodule
