// bias: the strip's tail-current reference (analog; no logic).
// Function-only view: ports and directions of cells/bias.sp's *.PININFO.
// BIAS is an analog level, set by the cell's diode-connected NMOS; the select
// tracks pass through unused.
module bias (VCC, VEE, BIAS, S0, S0_N, S1, S1_N);
  inout VCC;
  inout VEE;
  output BIAS;
  input S0;
  input S0_N;
  input S1;
  input S1_N;
endmodule
