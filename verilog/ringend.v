// ringend: the strip's end cap (guard-ring end, no device, no logic).
// Function-only view: ports of cells/ringend.sp; the rails and tracks pass
// through.
module ringend (VCC, VEE, BIAS, S0, S0_N, S1, S1_N);
  inout VCC;
  inout VEE;
  input BIAS;
  input S0;
  input S0_N;
  input S1;
  input S1_N;
endmodule
