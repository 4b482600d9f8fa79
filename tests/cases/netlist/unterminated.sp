* expect: .subckt load is not terminated by .ends
* line: 3
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
