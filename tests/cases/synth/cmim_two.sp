* expect: XC2: a second cap_cmim in one cell is not drawn
* line: 8
* Two cap_cmim in one cell: synth places one over the cell. The first is
* the variant of cells/cmux2_x1.sp (exported by make cells); the refusal
* comes at the second, before the resistor's PCell is read.
.subckt cmim_two VCC VEE BIAS S0 S0_N S1 S1_N
XC1 N1 VEE cap_cmim w=20u l=12u
XC2 N1 VEE cap_cmim w=20u l=12u
XR1 VCC N1 VEE rppd w=0.5u l=24u b=0
.ends cmim_two
