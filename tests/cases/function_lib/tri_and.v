// tcell of tri.sp: a compound enable. Y carries A and Y_N carries not A
// while S0 and S1 are both 1; both are high-impedance otherwise. Y is
// written ENABLE ? VALUE : 1'bz and Y_N the other way round.
module tcell (VCC, VEE, S0, S1, A, Y, Y_N);
  inout VCC, VEE;
  input S0, S1, A;
  output Y, Y_N;
  assign Y = (S0 & S1) ? A : 1'bz;
  assign Y_N = !(S0 & S1) ? 1'bz : ~A;
endmodule
