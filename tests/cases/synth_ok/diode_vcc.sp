* A level shift by one VBE: an npn13G2 with its base and collector both on
* VCC, its emitter Y on a tail of 300 uA (Y = VCC - VBE). synth routes the
* base and the collector up to the VCC rail, each on its own. Judged by the
* kit's DRC (make synth-drc) and by the kit's KLayout LVS against this
* netlist (make synth-lvs).
.subckt diode_vcc VCC VEE BIAS S0 S0_N S1 S1_N Y
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I Y:O
XQ1 VCC VCC Y VEE npn13G2 Nx=1
XM1 Y BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends diode_vcc
