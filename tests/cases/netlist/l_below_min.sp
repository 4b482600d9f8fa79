* expect: parameter l='0.5n' is out of range 1n..1m
* line: 5
* l below 1 nm
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.5n
.ends tail
