* expect: parameter b='1001' is out of range 0..1000
* line: 5
* the bend count one past its range 0..1000
.subckt load P Q VEE
XR1 P Q VEE rppd w=0.5u l=2u b=1001
.ends load
