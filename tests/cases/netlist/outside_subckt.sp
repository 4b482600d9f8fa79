* expect: device XM1 outside a .subckt
* line: 3
XM1 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.subckt tail T BIAS VEE
XM2 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tail
