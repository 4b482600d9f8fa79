* expect: .subckt rppd has the name of a kit device
* line: 3
.subckt rppd 1 2 bn
XR1 1 2 bn rsil w=0.5u l=2u b=0
.ends rppd
