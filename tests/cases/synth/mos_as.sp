* expect: XM2: sg13_lv_nmos as=1p is not drawn (only as=0): the source and drain area and perimeter are the drawing's own
* line: 7
* An NMOS with a source area: synth draws the source and drain itself, and
* extraction measures them; a netlist value was dropped without a word.
.subckt mos_as VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.13u
XM2 A BIAS VEE VEE sg13_lv_nmos w=1u l=0.13u as=1p
.ends mos_as
