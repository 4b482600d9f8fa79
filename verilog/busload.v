// busload: the one set of loads of a tri-state CML bus of two trid_x1
// drivers (analog; no logic).
// Function-only view: ports and directions of cells/busload.sp's *.PININFO.
// Y, Y_N and YSH are the bus lines and their Rsh node, driven by the trid_x1
// of the bus; BIAS and the select tracks pass through unused.
module busload (VCC, VEE, BIAS, S0, S0_N, S1, S1_N, Y, Y_N, YSH);
  inout VCC;
  inout VEE;
  input BIAS;
  input S0;
  input S0_N;
  input S1;
  input S1_N;
  inout Y;
  inout Y_N;
  inout YSH;
endmodule
