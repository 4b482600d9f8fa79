* A netlist of the cell bias with one npn13G2 more than the drawn bias
* cell holds: bexlay ring must fail on the count (tests/cli/test_ring.sh).
.subckt bias VCC VEE BIAS S0 S0_N S1 S1_N C B E
*.PININFO VCC:B VEE:B BIAS:O S0:I S0_N:I S1:I S1_N:I C:B B:I E:B
XR1 VCC BIAS VEE rppd w=0.5u l=6.35u b=0
XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
XQ1 C B E VEE npn13G2 Nx=1 le=0.9u we=0.07u
.ends bias
