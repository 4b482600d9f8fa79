* trid_x1: current-mode tri-state driver of a shared CML bus, Y = S0 ? A : z
.subckt trid_x1 VCC VEE BIAS S0 S0_N S1 S1_N A A_N Y Y_N YSH
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I A:I A_N:I Y:O Y_N:O YSH:B
* clamp and pair, placed left to right Q3 Q1 Q2
* the clamp's collector returns to YSH, so an idle driver's tail still passes busload's Rsh
XQ3 YSH S0_N T VEE npn13G2 Nx=1 le=0.9u we=0.07u
* pair at Nx = 2, so that the enabled clamp takes about half the share of the tail it takes beside an Nx = 1 pair
XQ1 Y_N A E VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N E VEE npn13G2 Nx=2 le=0.9u we=0.07u
* RE, 420 Ohm: a handover between two drivers breaks before it makes
XRE E T VEE rppd w=0.5u l=0.55u b=0
* tail, a k = 1 copy of the bias cell's M1
XM1 T BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends trid_x1
