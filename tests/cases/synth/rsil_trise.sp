* expect: XR1: rsil trise=5 is not drawn (only trise=0): a simulation setting, which a layout cannot carry
* line: 6
* An rsil with a temperature rise: a setting of the model, not of the
* drawn device; synth refuses it rather than drop it.
.subckt rsil_trise VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC BIAS VEE rsil w=0.5u l=2u b=0 trise=5
.ends rsil_trise
