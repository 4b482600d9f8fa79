* expect: parameter ng='2147483647' is out of range 1..1000
* line: 5
* ng = 2^31 - 1: once a bare std::bad_alloc, no file or line
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u ng=2147483647
.ends tail
