* tcell whose pin A is an input on one *.PININFO line and an output on the next.
.subckt tcell VCC VEE A B Y
*.PININFO VCC:B VEE:B A:I B:I Y:O
*.PININFO A:O
.ends tcell
