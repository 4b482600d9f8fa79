* A tail NMOS whose drain is a pin and whose gate is on the BIAS track:
* each net gets its own Metal2 trunk, clear of the other's jogs and vias.
* Found by a probe: before trunks were chosen clear of other nets, synth
* failed its own Metal2 spacing check here.
.subckt tail_drain_pin VCC VEE BIAS S0 S0_N S1 S1_N Y
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I Y:O
XM1 Y BIAS VEE VEE sg13_lv_nmos w=2u l=0.5u ng=1
.ends tail_drain_pin
