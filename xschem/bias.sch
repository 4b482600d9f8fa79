v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bexlay bias: resistor-fed NMOS mirror reference. R1 (rppd) from VCC to BIAS, M1 diode-connected.
Tail in each CML cell = k x M1 (k = 1: same w, l, ng). S0 S0_N S1 S1_N pass through.
Provisional sizing at 1.6 V (docs/bias.md).} -60 -420 0 0 0.3 0.3 {}
N 200 -260 200 -230 {lab=VCC}
N 200 -170 200 -140 {lab=BIAS}
N 200 -140 200 -110 {lab=BIAS}
N 160 -80 120 -80 {lab=BIAS}
N 120 -80 120 -140 {lab=BIAS}
N 120 -140 200 -140 {lab=BIAS}
N 200 -140 280 -140 {lab=BIAS}
N 200 -50 200 -20 {lab=VEE}
N 200 -80 240 -80 {lab=VEE}
N 240 -80 240 -20 {lab=VEE}
N 200 -20 240 -20 {lab=VEE}
N 240 -20 280 -20 {lab=VEE}
N 420 -260 460 -260 {lab=S0}
N 420 -220 460 -220 {lab=S0_N}
N 420 -180 460 -180 {lab=S1}
N 420 -140 460 -140 {lab=S1_N}
C {iopin.sym} 200 -260 3 0 {name=p1 lab=VCC}
C {iopin.sym} 280 -20 0 0 {name=p2 lab=VEE}
C {opin.sym} 280 -140 0 0 {name=p3 lab=BIAS}
C {iopin.sym} 420 -260 2 0 {name=p4 lab=S0}
C {iopin.sym} 420 -220 2 0 {name=p5 lab=S0_N}
C {iopin.sym} 420 -180 2 0 {name=p6 lab=S1}
C {iopin.sym} 420 -140 2 0 {name=p7 lab=S1_N}
C {lab_pin.sym} 460 -260 2 0 {name=l1 sig_type=std_logic lab=S0}
C {lab_pin.sym} 460 -220 2 0 {name=l2 sig_type=std_logic lab=S0_N}
C {lab_pin.sym} 460 -180 2 0 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 460 -140 2 0 {name=l4 sig_type=std_logic lab=S1_N}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1
w=0.5e-6
l=6.35e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -80 0 0 {name=M1
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
