* expect: XM1: unknown parameter 'nf' for sg13_lv_nmos
* line: 6
* nf is no parameter of the kit's sg13_lv_nmos (it counts fingers by ng):
* refused by the netlist reader at its line.
.subckt mos_nf VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=2u l=0.13u nf=2
.ends mos_nf
