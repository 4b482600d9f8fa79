* expect: XM1: body on VCC; an NMOS body is the substrate, tied to VEE
* line: 6
* An NMOS whose body is on VCC: in SG13G2 the NMOS body is the p substrate,
* which frame tall ties to VEE.
.subckt body_vcc VCC VEE BIAS S0 S0_N S1 S1_N
XM1 BIAS BIAS VEE VCC sg13_lv_nmos w=2u l=1u ng=1
.ends body_vcc
