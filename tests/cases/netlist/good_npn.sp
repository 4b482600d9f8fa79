** CML buffer: npn13G2 pair with rsil/rppd loads, nmos tail in a called .subckt
* Exercises: continuation lines, $ comments, spaced '=', case of keys and
* dot-commands, a forward .subckt call, two *.PININFO lines.

.subckt cml_buf VCC VEE BIAS A A_N Y Y_N
*.PININFO A:I A_N:I Y:O Y_N:O
*.pininfo VCC:B VEE:B BIAS:i
XQ1 Y_N A T VEE npn13G2 Nx=2      $ left half of the pair
XQ2 Y A_N T VEE npn13G2
* a comment between a line and its continuation
+ NX = 2 le=0.96u
XRL1 VCC Y_N VEE rsil w=1u l=2u b=0
XRL2 VCC Y VEE rppd W=0.5e-6 L=2E-6 b=0
XC1 Y Y_N cap_cmim w=7u l=7u m=1
X1 T BIAS VEE cml_tail mult=1
.ENDS cml_buf

.SUBCKT cml_tail T BIAS VEE
XMT T BIAS VEE VEE sg13_lv_nmos w=4u l=0.5u
+ ng=2 m=1 $ two fingers
.Ends
