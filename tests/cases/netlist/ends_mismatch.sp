* expect: .ends tial closes .subckt tail
* line: 5
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE sg13_lv_nmos w=1u l=0.5u
.ends tial
