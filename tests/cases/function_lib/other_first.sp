* Another subcircuit with its own *.PININFO stands before tcell: only the
* lines inside .subckt tcell ... .ends count.
.subckt other P Q
*.PININFO P:I Q:O
.ends other
.subckt tcell VCC VEE A B Y
*.PININFO VCC:B VEE:B A:I B:I Y:O
XM1 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1
.ends tcell
*.PININFO Z:I
