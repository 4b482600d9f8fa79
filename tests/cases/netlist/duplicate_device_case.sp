* expect: duplicate device name xr1 in .subckt load (first at line 5)
* line: 6
* ngspice folds instance names to lower case, so XR1 and xr1 collide.
.subckt load VCC Y Y_N VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
xr1 VCC Y_N VEE rppd w=0.5u l=2u b=0
.ends load
