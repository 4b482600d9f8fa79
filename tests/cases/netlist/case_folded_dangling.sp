* expect: net 'biass' is no port of .subckt bias and touches only this one device terminal
* line: 6
* R1 on a misspelt inner net: it touches one terminal only. (The same cell
* with R1 on "bias" is on the port BIAS: nets fold case.)
.subckt bias VCC VEE BIAS S0 S0_N S1 S1_N
XR1 VCC biass VEE rppd w=0.5u l=6.35u b=0
XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends bias
