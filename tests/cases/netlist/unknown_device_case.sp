* expect: unknown device 'NPN13G2'
* line: 4
.subckt pair C B E VEE
XQ1 C B E VEE NPN13G2 Nx=1
.ends pair
