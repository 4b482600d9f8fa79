// selbuf: the strip's select buffer (Design Techniques for Low-Voltage
// High-Speed Digital Bipolar Circuits, Fig. 8, buffer/level shifter).
// S0 = A, S0_N = not A.
// Function-only view: ports and directions of cells/selbuf.sp's *.PININFO.
// Each differential pair (A/A_N, S0/S0_N) carries one logic value, X high
// and X_N low for 1; A, A_N come in on the Type II level, S0, S0_N go out
// on the Type I level. The model reads the true input and gives S0_N as the
// complement of S0. BIAS is an analog level from the strip's bias cell; S1
// and S1_N pass through unused. scripts/function_lib.py takes the Liberty
// function of S0 and S0_N from the two assign statements.
// Path delays (specify, in ns): the tt corner's Liberty tables at 50 ps
// input slew and 10 fF on each output (lib/char/selbuf.json, made by
// scripts/characterise.py; picked from it by hand), (rise, fall) of the
// output. signoff's liberty check holds each within the range of its
// tables over all corners. In a strip S0 and S0_N also carry their tracks'
// capacitance (docs/cells/selbuf.md, "Delay and skew in the strip").
`timescale 1ns / 1ps
module selbuf (VCC, VEE, BIAS, S0, S0_N, S1, S1_N, A, A_N);
  inout VCC;
  inout VEE;
  input BIAS;
  output S0;
  output S0_N;
  input S1;
  input S1_N;
  input A;
  input A_N;
  assign S0 = A;
  assign S0_N = ~A;
  specify
    (A => S0) = (0.0419, 0.0476);
    (A => S0_N) = (0.0442, 0.0495);
  endspecify
endmodule
