// tcell with no assign: Y gets no function (as bias's analog BIAS).
module tcell (VCC, VEE, A, B, Y);
  inout VCC;
  inout VEE;
  input A;
  input B;
  output Y;
endmodule
