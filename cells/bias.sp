* bias: the strip's tail-current reference. R1 feeds the diode-connected
* NMOS M1 from VCC; its gate-drain node drives the BIAS track, and every
* cell's tail NMOS mirrors M1. Sizes: docs/bias.md (1.6 V, 300 uA; the
* headroom study, docs/headroom.md, kept them). Synthesis input; the LVS reference is
* xschem/bias.sch, written apart.
.subckt bias VCC VEE BIAS S0 S0_N S1 S1_N
*.PININFO VCC:B VEE:B BIAS:O S0:I S0_N:I S1:I S1_N:I
XR1 VCC BIAS VEE rppd w=0.5u l=6.35u b=0
XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends bias
