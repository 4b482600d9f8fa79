* expect: XQ1: npn13G2 in the ring row is not built yet
* line: 7
* An npn13G2 in a row cell. HBT placement comes later (with cmux2_x1); until
* then synth refuses it by name. When HBTs are placed this case changes from
* "fails" to "synthesises".
.subckt one_npn VCC VEE BIAS S0 S0_N S1 S1_N
XQ1 VCC S0 BIAS VEE npn13G2 Nx=1
.ends one_npn
