* ringend: the strip's end cap. It holds no device: it carries the rails and
* the five tracks, and closes the ptap guard ring with a vertical side tied by
* Metal1 to VEE. A strip reads ringend | bias | selbuf | cells ... | ringend
* (the right one flipped). Synthesis input; the LVS reference is
* xschem/ringend.sch, written apart.
.subckt ringend VCC VEE BIAS S0 S0_N S1 S1_N
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I
.ends ringend
