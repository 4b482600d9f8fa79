* nokit, extracted by hand: 10 fF on S0 and a standing current of -450 uA/V^2 x (V(S0) - VCC + 0.2 V)^2:
* pin_charge removes a straight line, the rest adds 1 fC to the rise (12.5 fF) and takes it from the fall (7.5 fF)
.subckt nokit VCC VEE BIAS S0 S0_N S1 S1_N
Cw0 S0 VEE 10f
Brise S0 VEE I = -4.5e-4 * (V(S0) - V(VCC) + 0.2) * (V(S0) - V(VCC) + 0.2)
Cw1 S0_N VEE 20f
.ends nokit
