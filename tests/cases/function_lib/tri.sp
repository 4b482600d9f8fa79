* A three-state cell for the function-only Liberty test: enables S0 and S1,
* data A, a pair of outputs Y and Y_N (as trid_x1 has).
.subckt tcell VCC VEE S0 S1 A Y Y_N
*.PININFO VCC:B VEE:B S0:I S1:I A:I Y:O Y_N:O
XM1 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Y_N S0 VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
XM3 Y_N S1 VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
.ends tcell
