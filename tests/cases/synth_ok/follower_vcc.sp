* Two emitter followers, in the form of Fig. 8 of Design Techniques for
* Low-Voltage High-Speed Digital Bipolar Circuits: collectors on VCC (selbuf
* returns its followers' collectors to NC instead), each emitter on a tail
* of 300 uA. synth routes each collector up to the VCC rail (Metal1 along the
* cell's top edge). Judged by the kit's DRC (make synth-drc) and by the
* kit's KLayout LVS against this netlist (make synth-lvs).
.subckt follower_vcc VCC VEE BIAS S0 S0_N S1 S1_N A A_N Y Y_N
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I A:I A_N:I Y:O Y_N:O
XQ1 VCC A Y VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 VCC A_N Y_N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XM1 Y BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
XM2 Y_N BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends follower_vcc
