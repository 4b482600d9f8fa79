* tcell with its pins split over two *.PININFO lines and its .subckt line
* run on over a + line: every port must reach the Liberty.
.subckt tcell VCC VEE A
+ B Y
*.PININFO A:I
*.PININFO VCC:B VEE:B B:I Y:O
XM1 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
.ends tcell
