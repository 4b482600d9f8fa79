* tcell, extracted (hand-written for the test): A has 1 fF + 2 fF, B 2 fF (the A-B capacitor), Y 3 fF.
.subckt tcell VCC VEE A B Y
Cw0 A VEE 1e-15
Cw1 A B 2e-15
Cw2 Y VEE 3e-15
.ends tcell
