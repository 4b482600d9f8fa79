* Two fingers of L = 0.135 um: the finger centre falls between grid points,
* so the gate contacts and the poly strap are floored onto the 5 nm grid.
* Found by a probe: before that, synth failed its own grid and Cont
* enclosure checks here. Short fingers (0.5 um) also need the Metal1 strips
* widened for M1.d.
.subckt odd_length VCC VEE BIAS S0 S0_N S1 S1_N Y
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I Y:O
XM1 Y BIAS VEE VEE sg13_lv_nmos w=1u l=0.135u ng=2
.ends odd_length
