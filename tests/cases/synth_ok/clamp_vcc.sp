* A CML pair with its clamp, in the form of Fig. 3 of Design Techniques for
* Low-Voltage High-Speed Digital Bipolar Circuits as printed: the clamp Q5's
* collector on VCC (cmux2_x1 returns its clamps to NCM instead). Q5, base on
* the S0 track, steals the tail T when S0 is high. synth routes Q5's
* collector up to the VCC rail (Metal1 along the cell's top edge). Judged by
* the kit's DRC (make synth-drc) and by the kit's KLayout LVS against this
* netlist (make synth-lvs).
.subckt clamp_vcc VCC VEE BIAS S0 S0_N S1 S1_N A A_N Y Y_N
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I A:I A_N:I Y:O Y_N:O
XQ5 VCC S0 T VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 Y_N A T VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y A_N T VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 NC Y_N VEE rppd w=0.5u l=1.365u b=0
XR2 NC Y VEE rppd w=0.5u l=1.365u b=0
XRSH VCC NC VEE rppd w=1u l=1.025u b=0
XM1 T BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends clamp_vcc
