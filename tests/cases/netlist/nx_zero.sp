* expect: parameter Nx='0' must be >= 1
* line: 5
* Nx one below the kit PCell's range 1..10
.subckt pair C B E VEE
XQ1 C B E VEE npn13G2 Nx=0
.ends pair
