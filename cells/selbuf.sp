* selbuf: the strip's select buffer, S0 = A (Fig. 8 of the paper)
.subckt selbuf VCC VEE BIAS S0 S0_N S1 S1_N A A_N
*.PININFO VCC:B VEE:B BIAS:I S0:O S0_N:O S1:I S1_N:I A:I A_N:I
* followers and common-base pairs, placed left to right Q1 Q4 Q3 Q2
XQ1 NC A C VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 S0 VB C VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 S0_N VB D VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 NC A_N D VEE npn13G2 Nx=1 le=0.9u we=0.07u
* common-base bias from the input's common mode, 10 kOhm each
XR3 A VB VEE rppd w=0.5u l=19.415u b=0
XR4 A_N VB VEE rppd w=0.5u l=19.415u b=0
* Type I loads, 1500 Ohm: 4.5 x Rsh of cmux2_x1, so the select pair crosses
* just under the data high that the library makes at every corner
XRS0 VCC S0 VEE rppd w=0.5u l=2.68u b=0
XRS0N VCC S0_N VEE rppd w=0.5u l=2.68u b=0
* followers' collector return, 333 Ohm
XRC VCC NC VEE rppd w=1u l=1.025u b=0
* tails, k = 1 copies of the bias cell's M1
XMC C BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
XMD D BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends selbuf
