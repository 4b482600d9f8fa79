* expect: parameter Nx='11' is out of range 1..10
* line: 5
* Nx one past the kit PCell's range 1..10
.subckt pair C B E VEE
XQ1 C B E VEE npn13G2 Nx=11
.ends pair
