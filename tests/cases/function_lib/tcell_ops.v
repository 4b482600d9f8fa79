// tcell: every operator the Liberty writer reads, and a name in other case.
module tcell (VCC, VEE, A, B, Y);
  inout VCC, VEE;
  input A, B;
  output Y;
  assign Y = !(a & B) | (A ^ ~B);
endmodule
