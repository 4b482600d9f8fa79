* tcell whose *.PININFO names C, which is no port of the .subckt line.
.subckt tcell VCC VEE A B Y
*.PININFO VCC:B VEE:B A:I B:I Y:O
*.PININFO C:I
.ends tcell
