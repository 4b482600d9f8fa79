* expect: parameter ng='4294967296' is out of range 1..1000
* line: 5
* ng = 2^32: once a floating-point exception in synth
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u ng=4294967296
.ends tail
