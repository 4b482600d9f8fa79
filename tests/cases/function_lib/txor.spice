* txor, extracted (hand-written for the test): 1 fF on each input, 2 fF on Y.
.subckt txor VCC VEE A A_N S S_N Y
X0 Y A VEE VEE sg13_lv_nmos w=1u l=0.13u
Cw0 A VEE 1e-15
Cw1 A_N VEE 1e-15
Cw2 S VEE 1e-15
Cw3 S_N VEE 1e-15
Cw4 Y VEE 2e-15
.ends txor
