* expect: *.PININFO entry 'Y:X': direction 'X' is not I (input), O (output) or B (inout)
* line: 4
.subckt load VCC Y VEE
*.PININFO VCC:B Y:X
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.ends load
