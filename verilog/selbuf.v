// selbuf: the strip's select buffer, S0 = A; specify from the tt table at 50 ps and 10 fF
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
    (A => S0) = (0.0377, 0.0437);
    (A => S0_N) = (0.0398, 0.0454);
  endspecify
endmodule
