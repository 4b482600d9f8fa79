* expect: .subckt load is not terminated by .ends
* line: 4
* .end before .ends still leaves the .subckt open.
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.end
.ends load
