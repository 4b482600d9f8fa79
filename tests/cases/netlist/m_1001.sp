* expect: parameter m='1001' is out of range 1..1000
* line: 5
* m one past its range 1..1000
.subckt tail VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u m=1001
.ends tail
