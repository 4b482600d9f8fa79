* A '+' line with no statement before it (test input of tests/cli/test_spice_statements.sh).
+ XQ1 C B E VEE npn13G2 Nx=1
.subckt orphan VCC VEE
XR1 VCC VEE VEE rppd w=0.5u l=2u b=0
.ends orphan
