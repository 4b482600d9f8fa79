* expect: XR1: rppd ps=0.3u is not drawn (only ps=0.18u): the bend spacing is drawn at the PCell's 0.18 um only
* line: 6
* An rppd with a bend spacing of its own: export_pcells.py passed w, l and
* b only, so the PCell drew 0.18 um. Refused before any PCell is looked up.
.subckt rppd_ps VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC BIAS VEE rppd w=0.5u l=2u b=1 ps=0.3u
.ends rppd_ps
