* expect: .subckt c: port bias is frame tall's BIAS; spell it BIAS
* line: 3
.subckt c VCC VEE bias S0 S0_N S1 S1_N A
XM1 A bias VEE VEE sg13_lv_nmos w=1u l=1u
.ends c
