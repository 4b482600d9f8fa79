* expect: parameter w='0.5x' is not a number
* line: 4
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE sg13_lv_nmos w=0.5x l=0.5u
.ends tail
