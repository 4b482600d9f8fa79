* expect: port 'Y_N' of .subckt load is not connected to any device
* line: 4
.subckt load VCC Y
+ Y_N VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.ends load
