* expect: .subckt c: no Metal2 trunk position for net C (XM1 source, XM2 source) keeps its spacing
* line: 6
* Four pin nets on two small NMOS: the cell is too narrow for a Metal2 trunk
* of net C clear of the others (synth does not widen a cell to route). The
* message once named neither file nor line.
.subckt c VCC VEE BIAS S0 S0_N S1 S1_N A B C D
XM1 A B C VEE sg13_lv_nmos w=1u l=0.13u
XM2 D B C VEE sg13_lv_nmos w=1u l=0.13u
.ends c
