* expect: parameter ng='1e19' is out of range 1..1000
* line: 5
* ng = 1e19: once a floating-point exception
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u ng=1e19
.ends tail
