// tcell as a three-state driver with the enable the other way round: Y is
// high-impedance while B is 1 and carries A while B is 0 (Liberty function
// "A", three_state "B").
module tcell (VCC, VEE, A, B, Y);
  inout VCC;
  inout VEE;
  input A;
  input B;
  output Y;
  assign Y = B ? 1'bz : A;
endmodule
