* tcell with lower-case ports a and b; the extraction (cell.spice) spells
* them A and B. SPICE folds case, so they are the same nets.
.SUBCKT TCELL VCC VEE a b Y
*.PININFO VCC:B VEE:B a:I b:I y:O
.ENDS
