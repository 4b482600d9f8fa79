* expect: of the cell's width
* A cap_cmim 20 um wide in a cell that its other devices make 3.84 um
* wide: the plate and its pad need 24.52 um and two margins, and synth does
* not widen a cell for them. tests/cli/test_synth.sh expects this refusal.
.subckt cmim_narrow VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC N1 VEE rppd w=0.5u l=2u b=0
XC1 N1 VEE cap_cmim w=20u l=12u
.ends cmim_narrow
