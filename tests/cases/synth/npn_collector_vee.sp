* expect: XQ1: collector on rail VEE is not drawn: synth routes a collector or base to the top rail VCC only
* line: 8
* An npn13G2 whose collector sits on the VEE rail. synth routes a collector
* or base on VCC up to that rail (tests/cases/synth_ok/clamp_vcc.sp,
* follower_vcc.sp, diode_vcc.sp); the VEE rail lies along the bottom edge,
* under the MOS row, and a collector there is refused by name.
.subckt one_npn VCC VEE BIAS S0 S0_N S1 S1_N
XQ1 VEE S0 BIAS VEE npn13G2 Nx=1
.ends one_npn
