* expect: .LIB is not allowed: the synthesis netlist must be self-contained
* line: 3
.LIB cornerMOSlv.lib mos_tt
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.ends load
