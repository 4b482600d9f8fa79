* expect: parameter l='1.000005m' is out of range 1n..1m
* line: 5
* l one 5 nm step past 1 mm
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=1.000005m
.ends tail
