* expect: sg13_lv_nmos takes 4 nets (d g s b), got 5
* line: 4
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tail
