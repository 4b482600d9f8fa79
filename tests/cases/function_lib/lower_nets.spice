* tcell, extracted (hand-written for the test) with lower-case net names, as
* ngspice and Magic may write them: a has 1 fF + 2 fF, b 2 fF, y 3 fF.
.subckt tcell vcc vee a b y
Cw0 a vee 1e-15
Cw1 a b 2e-15
Cw2 y vee 3e-15
.ends tcell
