* expect: parameter ng='2.5' must be a whole number
* line: 4
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u ng=2.5
.ends tail
