* expect: XQ1: npn13G2 le=0.7u is not drawn (only le=0.9u): the kit's npn13G2 is a fixed device with a 0.07 um x 0.90 um emitter
* line: 10
* An npn13G2 with le = 0.7 um. The kit's PCell takes le and would draw it,
* but the kit's LVS extracts an npn13G2 only from a 0.07 um x 0.90 um
* emitter (bjt_derivations.lvs) and its DRC rule npn13G2.a allows no other
* length; synth once drew the PCell's default 0.9 um without a word. The
* parameter stands on a continuation line: the message names that line.
.subckt npn_le VCC VEE BIAS S0 S0_N S1 S1_N C E
XQ1 C S0 E VEE npn13G2 Nx=1
+ le=0.7u we=0.07u
.ends npn_le
