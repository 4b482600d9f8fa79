* expect: rppd requires parameter 'b'
* line: 4
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd w=0.5u l=2u
.ends load
