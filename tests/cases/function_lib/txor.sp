* A differential cell for the measured-tables test of function_lib.py:
* pairs A/A_N and S/S_N, one output Y = A ^ S (each input non-unate).
.subckt txor VCC VEE A A_N S S_N Y
*.PININFO VCC:B VEE:B A:I A_N:I S:I S_N:I Y:O
XM1 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
.ends txor
