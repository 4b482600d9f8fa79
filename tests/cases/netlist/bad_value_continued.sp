* expect: parameter l='2uu' is not a number
* line: 6
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd
+ w=0.5u
+ l=2uu b=0
.ends load
