* expect: finger width w/ng = 1010 nm / 4 is not on the 5 nm grid
* line: 6
* w/ng = 252.5 nm: the drawn finger would be off the grid. The message once
* named neither file nor line.
.subckt c VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=1.01u l=1u ng=4
.ends c
