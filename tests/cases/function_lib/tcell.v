// tcell for the function-only Liberty test: ports and directions of
// cell.sp; Y from a ternary with a negation.
module tcell (VCC, VEE, A, B, Y);
  inout VCC;
  inout VEE;
  input A;
  input B;
  output Y;
  /* a block comment; assign Y = A; is not read */
  assign Y = A ? B : ~B;
endmodule
