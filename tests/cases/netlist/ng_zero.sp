* expect: parameter ng='0' must be >= 1
* line: 5
* ng one below its range 1..1000
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u ng=0
.ends tail
