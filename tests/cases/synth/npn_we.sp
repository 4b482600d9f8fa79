* expect: XQ1: npn13G2 we=0.12u is not drawn (only we=0.07u): the kit's npn13G2 is a fixed device with a 0.07 um x 0.90 um emitter
* line: 7
* An npn13G2 with we = 0.12 um, the kit model's default: the drawn device
* (the PCell's default, and the only one the kit's LVS extracts) has a
* 0.07 um emitter, so synth refuses any other width.
.subckt npn_we VCC VEE BIAS S0 S0_N S1 S1_N C E
XQ1 C S0 E VEE npn13G2 Nx=1 le=0.9u we=0.12u
.ends npn_we
