// tcell as a three-state driver: Y carries A while B is 1 and is
// high-impedance while B is 0 (Liberty function "A", three_state "!B").
module tcell (VCC, VEE, A, B, Y);
  inout VCC;
  inout VEE;
  input A;
  input B;
  output Y;
  assign Y = B ? A : 1'bz;
endmodule
