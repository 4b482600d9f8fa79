v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bexlay busload: the one set of loads of a tri-state CML bus, for two trid_x1 drivers; the drivers hold no loads.
R1 (YSH to Y_N), R2 (YSH to Y): 833 Ohm each, as cmux2_x1's; the enabled driver's 300 uA makes the 0.25 V swing.
RSH (VCC to YSH): 333 Ohm. Each driver's tail passes RSH, on or off (an idle driver's clamp collector is on YSH):
2 x 300 uA = 600 uA puts YSH 0.20 V below VCC, the bus's Type II high, also with every driver off.
rppd w x l: R1, R2 0.5u x 1.365u; RSH 1u x 1.025u; body on VEE.
The bus's whole supply current enters at VCC. BIAS, S0, S0_N, S1, S1_N pass through. LVS reference.} -420 -860 0 0 0.3 0.3 {}
N 200 -380 200 -330 {lab=VCC}
N 200 -270 200 -220 {lab=YSH}
N 120 -220 200 -220 {lab=YSH}
N 200 -220 280 -220 {lab=YSH}
N 280 -220 360 -220 {lab=YSH}
N 120 -220 120 -190 {lab=YSH}
N 280 -220 280 -190 {lab=YSH}
N 120 -130 120 -90 {lab=Y_N}
N 280 -130 280 -90 {lab=Y}
C {iopin.sym} -400 -600 2 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -570 2 0 {name=p2 lab=VEE}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=BIAS}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=S0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=S0_N}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=S1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=S1_N}
C {iopin.sym} -400 -390 2 0 {name=p8 lab=Y}
C {iopin.sym} -400 -360 2 0 {name=p9 lab=Y_N}
C {iopin.sym} -400 -330 2 0 {name=p10 lab=YSH}
C {lab_pin.sym} 200 -380 3 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 360 -220 2 0 {name=l2 sig_type=std_logic lab=YSH}
C {lab_pin.sym} 120 -90 1 0 {name=l3 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 280 -90 1 0 {name=l4 sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} 120 -160 0 0 {name=R1
w=0.5e-6
l=1.365e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 280 -160 0 0 {name=R2
w=0.5e-6
l=1.365e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RSH
w=1e-6
l=1.025e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
