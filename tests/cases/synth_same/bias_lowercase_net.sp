* same as: cells/bias.sp
* cells/bias.sp with R1's lower end written "bias" and M1's gate "Bias":
* SPICE folds the case of net names, so both are the port BIAS and the GDS
* must equal that of cells/bias.sp byte for byte (tests/cli/test_synth.sh).
.subckt bias VCC VEE BIAS S0 S0_N S1 S1_N
*.PININFO VCC:B VEE:B BIAS:O S0:I S0_N:I S1:I S1_N:I
XR1 VCC bias VEE rppd w=0.5u l=6.35u b=0
XM1 BIAS Bias VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends bias
