* nokit, extracted by hand: 10 fF on S0, 20 fF on S0_N, no device
.subckt nokit VCC VEE BIAS S0 S0_N S1 S1_N
Cw0 S0 VEE 10f
Cw1 S0_N VEE 20f
.ends nokit
