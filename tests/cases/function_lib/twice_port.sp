* tcell whose .subckt line names A and a: one net in SPICE, given twice.
.subckt tcell VCC VEE A a Y
*.PININFO VCC:B VEE:B A:I Y:O
.ends tcell
