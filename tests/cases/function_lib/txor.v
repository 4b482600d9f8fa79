// txor for the measured-tables test: Y = A ^ S, pairs A/A_N and S/S_N.
`timescale 1ns / 1ps
module txor (VCC, VEE, A, A_N, S, S_N, Y);
  inout VCC;
  inout VEE;
  input A;
  input A_N;
  input S;
  input S_N;
  output Y;
  assign Y = A ^ S;
  specify
    (A => Y) = (0.010, 0.012);
  endspecify
endmodule
