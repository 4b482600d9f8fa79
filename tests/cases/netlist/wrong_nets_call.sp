* expect: .subckt tail takes 3 nets (T BIAS VEE), got 2
* line: 9
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tail

.subckt top T BIAS VEE
XM0 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
X1 T BIAS tail
.ends top
