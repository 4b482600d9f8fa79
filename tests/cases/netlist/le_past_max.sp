* expect: parameter le='1.000005m' is out of range 1n..1m
* line: 5
* the emitter length one 5 nm step past 1 mm
.subckt pair C B E VEE
XQ1 C B E VEE npn13G2 Nx=1 le=1.000005m
.ends pair
