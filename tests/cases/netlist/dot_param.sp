* expect: unsupported dot-command .param (only .subckt, .ends, .end)
* line: 3
.param wl=0.5u
.subckt load VCC Y VEE
XR1 VCC Y VEE rppd w=0.5u l=2u b=0
.ends load
