* expect: XM1: sg13_lv_nmos l=0.132u is 132 nm, off the 5 nm grid (0.13u or 0.135u)
* line: 6
* An NMOS 0.132 um long: off the 5 nm grid, refused at the netlist line
* before anything is drawn.
.subckt mos_grid VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.132u
.ends mos_grid
