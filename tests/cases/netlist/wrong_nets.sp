* expect: rppd takes 3 nets (1 2 bn), got 2
* line: 5
.subckt load VCC Y VEE
XR0 VCC Y VEE rppd w=0.5u l=2u b=0
XR1 VCC Y rppd w=0.5u l=2u b=0
.ends load
