* expect: .subckt s: port 'bias' is port 'BIAS' again: SPICE folds the case of net names
* line: 3
.subckt s VCC VEE BIAS bias
XR1 VCC BIAS VEE rppd w=0.5u l=6.35u b=0
XM1 bias bias VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends s
