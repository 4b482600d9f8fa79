* expect: sg13_lv_nmos requires parameter 'l'
* line: 4
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE sg13_lv_nmos w=1u
+ ng=2
XM2 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tail
