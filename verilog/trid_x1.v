// trid_x1: current-mode tri-state driver of a shared CML bus.
// Y = A, Y_N = not A while S0 is 1 (the strip's select pair S0/S0_N, Type
// I); high-impedance while S0 is 0.
// Function-only view: ports and directions of cells/trid_x1.sp's *.PININFO.
// Each differential pair (A/A_N, S0/S0_N, Y/Y_N) carries one logic value, X
// high and X_N low for 1; the model reads the true inputs. Y and Y_N are
// open collectors: their loads are busload's, one set a bus. On the bus a
// disabled driver passes no current in Y or Y_N, and with every driver
// disabled both lines sit at the bus's Type II high (docs/cells/trid_x1.md);
// here that state is z, so that two drivers of one net resolve as a bus.
// YSH is the bus's Rsh node (busload's), an analog node; BIAS is an analog
// level from the strip's bias cell; S1 and S1_N pass through unused.
// scripts/function_lib.py takes each output's Liberty function (its value
// when enabled) and three_state (!S0) from the two assign statements.
module trid_x1 (VCC, VEE, BIAS, S0, S0_N, S1, S1_N, A, A_N, Y, Y_N, YSH);
  inout VCC;
  inout VEE;
  input BIAS;
  input S0;
  input S0_N;
  input S1;
  input S1_N;
  input A;
  input A_N;
  output Y;
  output Y_N;
  inout YSH;
  assign Y = S0 ? A : 1'bz;
  assign Y_N = S0 ? ~A : 1'bz;
endmodule
