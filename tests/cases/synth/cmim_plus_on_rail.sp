* expect: XC1: the top plate (PLUS) on VCC, a rail or track of frame tall, is not drawn
* line: 6
* A cap_cmim across the rails: its top plate would need a stack onto VCC,
* which synth does not draw.
.subckt cmim_rail VCC VEE BIAS S0 S0_N S1 S1_N
XC1 VCC VEE cap_cmim w=20u l=12u
.ends cmim_rail
