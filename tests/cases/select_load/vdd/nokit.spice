* nokit, extracted by hand: 10 fF on S0 at vdd 1.6 V, growing with vdd (12.5 fF at 2.0 V)
.subckt nokit VCC VEE BIAS S0 S0_N S1 S1_N
Cw0 S0 VEE {1e-14 * vdd / 1.6}
Cw1 S0_N VEE 20f
.ends nokit
