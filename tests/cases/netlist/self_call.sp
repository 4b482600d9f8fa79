* expect: .subckt a calls itself (a -> b -> a)
* line: 8
.subckt a P Q
XM1 P Q Q Q sg13_lv_nmos w=1u l=0.5u
X1 P Q b
.ends a
.subckt b P Q
X1 P Q a
.ends b
