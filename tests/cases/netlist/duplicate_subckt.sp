* expect: duplicate .subckt load (first defined at line 3)
* line: 7
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.ends load

.SUBCKT load VCC Y VEE
XR1 VCC Y VEE rsil w=0.5u l=2u b=0
.ENDS load
