* expect: continuation line '+' with no statement to continue
* line: 3
+ w=1u
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tail
