* A lone CML pair of npn13G2 Nx=2 on its loads and Rsh (one tail through
* it: 667 Ohm, docs/headroom.md), tail on BIAS, outputs and inputs as pins.
* The HBT row's ring sides are shared; for Nx=2 the PCell's ring is
* 8.15 um wide, so the pitch is 7.65 um. scripts/synth_drc.py runs the kit's
* DRC on the GDS it gives.
.subckt npn_pair_nx2 VCC VEE BIAS S0 S0_N S1 S1_N A A_N Y Y_N
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I A:I A_N:I Y:O Y_N:O
XQ1 Y_N A T VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N T VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 NC Y_N VEE rppd w=0.5u l=1.365u b=0
XR2 NC Y VEE rppd w=0.5u l=1.365u b=0
XRSH VCC NC VEE rppd w=1u l=2.32u b=0
XM1 T BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends npn_pair_nx2
