* expect: XC1: the bottom plate (MINUS) on N2; it is drawn on VEE only
* line: 7
* A cap_cmim whose bottom plate (Metal5, MINUS) is a net of the cell: synth
* draws the bottom plate on VEE only (its stack lands on the VEE rail).
* The cap comes first, so that the refusal comes before any PCell is read.
.subckt cmim_minus VCC VEE BIAS S0 S0_N S1 S1_N N2
XC1 N1 N2 cap_cmim w=20u l=12u
XR1 VCC N1 VEE rppd w=0.5u l=24u b=0
.ends cmim_minus
