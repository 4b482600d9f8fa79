* expect: .subckt no_s1n lacks port S1_N of frame tall
* line: 5
* A row cell in frame tall without the S1_N track among its ports: every
* rail and track of the frame is a port of every row cell.
.subckt no_s1n VCC VEE BIAS S0 S0_N S1
XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=2u l=1u ng=1
.ends no_s1n
