* expect: element M1: only X instances are accepted
* line: 4
.subckt tail T BIAS VEE
M1 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tail
