* tcell of tri.sp, extracted (hand-written for the test): S0 1 fF, S1 2 fF, A 1.5 fF, Y 4 fF, Y_N 5 fF.
.subckt tcell VCC VEE S0 S1 A Y Y_N
Cw0 S0 VEE 1e-15
Cw1 S1 VEE 2e-15
Cw2 A VEE 1.5e-15
Cw3 Y VEE 4e-15
Cw4 Y_N VEE 5e-15
.ends tcell
