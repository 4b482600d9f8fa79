* cells/tcell.sp that holds another subcircuit but no .subckt tcell.
.subckt other P Q
*.PININFO P:I Q:O
.ends other
