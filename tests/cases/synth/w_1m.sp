* expect: taller than the frame's MOS row
* line: 6
* w = 1 mm, the reader's largest width: read, then refused by placement
* with the netlist's file and line (it once named neither).
.subckt c VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1m l=1u ng=1
.ends c
