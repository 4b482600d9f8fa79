* A cap_cmim at the frame's tallest: l = 12 um, so that its bottom plate
* (the MIM grown by 0.60 um all round) spans 13.20 um, from 0.96 um over the
* cell's bottom edge to 0.96 um under its top edge. The 24 um rppd widens
* the cell for the plate and the top plate's pad. Synthesised by
* tests/cli/test_synth.sh (own checks clean) and judged by the kit's DRC in
* make synth-drc.
.subckt cmim_l12 VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC N1 VEE rppd w=0.5u l=24u b=0
XC1 N1 VEE cap_cmim w=20u l=12u
.ends cmim_l12
