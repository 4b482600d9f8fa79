* expect: duplicate device name XR1 in .subckt load (first at line 4)
* line: 5
.subckt load VCC Y Y_N VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
XR1 VCC Y_N VEE rppd w=0.5u l=2u b=0
.ends load
