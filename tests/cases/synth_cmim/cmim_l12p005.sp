* expect: the frame leaves 13200 nm
* One grid step past tests/cases/synth_ok/cmim_l12.sp: l = 12.005 um makes
* the bottom plate 13.205 um tall, over the 13.20 um that the frame leaves.
* tests/cli/test_synth.sh exports the variant and expects this refusal.
.subckt cmim_l12p005 VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC N1 VEE rppd w=0.5u l=24u b=0
XC1 N1 VEE cap_cmim w=20u l=12.005u
.ends cmim_l12p005
