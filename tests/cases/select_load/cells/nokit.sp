* nokit: a made-up cell on the strip's tracks, for tests/cli/test_select_load.sh
.subckt nokit VCC VEE BIAS S0 S0_N S1 S1_N
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I
.ends nokit
