* expect: parameter Nx='12' is out of range 1..10
* line: 4
.subckt pair C B E VEE
XQ1 C B E VEE npn13G2 Nx=12
.ends pair
