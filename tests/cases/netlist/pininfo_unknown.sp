* expect: *.PININFO names 'Z', which is not a port of .subckt load
* line: 4
.subckt load VCC Y VEE
*.PININFO VCC:B Y:O Z:O
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.ends load
