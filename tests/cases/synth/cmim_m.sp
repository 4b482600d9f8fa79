* expect: XC1: cap_cmim m=2 is not drawn (only m=1): synth draws one capacitor
* line: 6
* Two cap_cmim in parallel written as m = 2: synth draws one.
.subckt cmim_m VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC N1 VEE rppd w=0.5u l=24u b=0
XC1 N1 VEE cap_cmim w=20u l=12u m=2
.ends cmim_m
