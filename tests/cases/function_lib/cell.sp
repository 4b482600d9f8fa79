* A cell for the function-only Liberty test: two inputs, one output.
.subckt tcell VCC VEE A B Y
*.PININFO VCC:B VEE:B A:I B:I Y:O
XM1 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
.ends tcell
