v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bexlay ringend: guard-ring end cap and fill. No device; the rails and the
BIAS and select tracks end here (all seven ports, nothing connected).} -60 -420 0 0 0.3 0.3 {}
N 120 -300 160 -300 {lab=VCC}
N 120 -260 160 -260 {lab=VEE}
N 120 -220 160 -220 {lab=BIAS}
N 120 -180 160 -180 {lab=S0}
N 120 -140 160 -140 {lab=S0_N}
N 120 -100 160 -100 {lab=S1}
N 120 -60 160 -60 {lab=S1_N}
C {iopin.sym} 120 -300 2 0 {name=p1 lab=VCC}
C {iopin.sym} 120 -260 2 0 {name=p2 lab=VEE}
C {iopin.sym} 120 -220 2 0 {name=p3 lab=BIAS}
C {iopin.sym} 120 -180 2 0 {name=p4 lab=S0}
C {iopin.sym} 120 -140 2 0 {name=p5 lab=S0_N}
C {iopin.sym} 120 -100 2 0 {name=p6 lab=S1}
C {iopin.sym} 120 -60 2 0 {name=p7 lab=S1_N}
C {lab_pin.sym} 160 -300 2 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 160 -260 2 0 {name=l2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 -220 2 0 {name=l3 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 160 -180 2 0 {name=l4 sig_type=std_logic lab=S0}
C {lab_pin.sym} 160 -140 2 0 {name=l5 sig_type=std_logic lab=S0_N}
C {lab_pin.sym} 160 -100 2 0 {name=l6 sig_type=std_logic lab=S1}
C {lab_pin.sym} 160 -60 2 0 {name=l7 sig_type=std_logic lab=S1_N}
