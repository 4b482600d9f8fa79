* A tail NMOS whose drain is a pin and whose gate is on the BIAS track.
* Found by a probe of the first router (one Metal2 trunk a net): before
* trunks were chosen clear of other nets, synth failed its own Metal2
* spacing check here. The grid router (src/route/maze.cpp) that replaced
* it must keep the two nets apart too.
.subckt tail_drain_pin VCC VEE BIAS S0 S0_N S1 S1_N Y
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I Y:O
XM1 Y BIAS VEE VEE sg13_lv_nmos w=2u l=0.5u ng=1
.ends tail_drain_pin
