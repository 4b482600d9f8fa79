* expect: unknown device 'sg13_lv_nfet'
* line: 6
* A model name that is neither a kit device nor a .subckt of the file.
.subckt tail T BIAS VEE
XM1 T BIAS VEE VEE
+ sg13_lv_nfet w=1u l=0.5u
.ends tail
