* expect: XR1: rppd l=1.024u is 1024 nm, off the 5 nm grid (1.02u or 1.025u)
* line: 7
* An rppd 1.024 um long: the PCell drew it and synth's own checks then
* found six "Metal1 grid 5 nm not met". Refused at the netlist line now,
* before the PCell variant is looked up (no --pcells here).
.subckt rppd_grid VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC BIAS VEE rppd w=0.5u l=1.024u b=0
.ends rppd_grid
