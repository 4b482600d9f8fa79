* tcell whose port B has no direction in any *.PININFO line.
.subckt tcell VCC VEE A B Y
*.PININFO VCC:B VEE:B A:I Y:O
.ends tcell
