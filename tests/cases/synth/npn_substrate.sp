* expect: XQ1: substrate on NS; it is tied to VEE by the guard ring
* line: 7
* An npn13G2 whose substrate terminal is a net of its own: the PCell sits
* in the frame's ptap1 ring, which is on VEE, so synth refuses any other
* substrate net by name.
.subckt npn_sub VCC VEE BIAS S0 S0_N S1 S1_N NS C E
XQ1 C S0 E NS npn13G2 Nx=1
.ends npn_sub
