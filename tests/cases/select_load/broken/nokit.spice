* nokit, extracted by hand: an HBT of a model that no kit has, so ngspice fails
.subckt nokit VCC VEE BIAS S0 S0_N S1 S1_N
Cw0 S0 VEE 10f
Cw1 S0_N VEE 20f
Q1 VCC S0 VEE nokit_npn
.ends nokit
