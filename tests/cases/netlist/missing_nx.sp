* expect: npn13G2 requires parameter 'Nx'
* line: 4
.subckt pair C B E VEE
XQ1 C B E VEE npn13G2 le=0.96u
.ends pair
