// cmux2_x1: clamp-controlled 2:1 CML mux (Design Techniques for Low-Voltage
// High-Speed Digital Bipolar Circuits, Fig. 3). Y = S0 ? B : A.
// Function-only view: ports and directions of cells/cmux2_x1.sp's *.PININFO.
// Each differential pair (A/A_N, B/B_N, S0/S0_N, Y/Y_N) carries one logic
// value, X high and X_N low for 1; the model reads the true inputs and
// gives Y_N as the complement of Y. BIAS is an analog level from the
// strip's bias cell; S1 and S1_N pass through unused. scripts/function_lib.py
// takes the Liberty function of Y and Y_N from the two assign statements.
// Path delays (specify, in ns): the tt corner's Liberty tables at 50 ps
// input slew and 10 fF on each output (lib/char/cmux2_x1.json, made by
// scripts/characterise.py; picked from it by hand, the larger of the two
// S0 arcs), (rise, fall) of the output. signoff's liberty check holds each
// within the range of its tables over all corners.
`timescale 1ns / 1ps
module cmux2_x1 (VCC, VEE, BIAS, S0, S0_N, S1, S1_N, A, A_N, B, B_N, Y, Y_N);
  inout VCC;
  inout VEE;
  input BIAS;
  input S0;
  input S0_N;
  input S1;
  input S1_N;
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;
  assign Y = S0 ? B : A;
  assign Y_N = ~(S0 ? B : A);
  specify
    (A => Y) = (0.0113, 0.0156);
    (B => Y) = (0.0114, 0.0156);
    (S0 => Y) = (0.0158, 0.0196);
    (A => Y_N) = (0.0124, 0.0166);
    (B => Y_N) = (0.0125, 0.0167);
    (S0 => Y_N) = (0.0170, 0.0209);
  endspecify
endmodule
