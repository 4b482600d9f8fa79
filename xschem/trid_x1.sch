v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bexlay trid_x1: current-mode tri-state driver of a shared CML bus. Y = A, Y_N = A_N when enabled (S0 high),
else no current in Y or Y_N (z). Pair Q1 (base A, collector Y_N) and Q2 (base A_N, collector Y), emitters on E.
No loads in the cell: they are busload's, one set a bus. Clamp Q3 (base S0_N, emitter T) takes the tail when S0_N is high;
its collector returns to YSH, the bus's Rsh node, so an idle driver's tail still passes Rsh.
RE 420 Ohm from E to T, so that a handover between two drivers breaks before it makes.
rppd w x l: RE 0.5u x 0.55u. Q1, Q2 npn13G2 Nx=2, Q3 Nx=1, le=0.9u we=0.07u, substrate on VEE;
the kit symbol's SPICE format writes Nx only, so each instance writes le and we.
Tail XM1 (T): the bias cell's M1 (k = 1), w=16u l=1u ng=8, 300 uA at tt. No device on VCC.
S0, S1, S1_N pass through. LVS reference.} -420 -860 0 0 0.3 0.3 {}
N 20 -230 20 -270 {lab=YSH}
N 180 -230 180 -270 {lab=Y_N}
N 340 -230 340 -270 {lab=Y}
N -20 -200 -40 -200 {lab=S0_N}
N 140 -200 120 -200 {lab=A}
N 300 -200 280 -200 {lab=A_N}
N 20 -200 60 -200 {lab=VEE}
N 180 -200 220 -200 {lab=VEE}
N 340 -200 380 -200 {lab=VEE}
N 180 -170 180 -140 {lab=E}
N 340 -170 340 -140 {lab=E}
N 180 -140 260 -140 {lab=E}
N 260 -140 340 -140 {lab=E}
N 260 -140 260 -110 {lab=E}
N 260 -50 260 -20 {lab=T}
N 20 -170 20 -20 {lab=T}
N 20 -20 140 -20 {lab=T}
N 140 -20 260 -20 {lab=T}
N 100 10 60 10 {lab=BIAS}
N 140 10 180 10 {lab=VEE}
N 140 40 140 70 {lab=VEE}
C {iopin.sym} -400 -600 2 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -570 2 0 {name=p2 lab=VEE}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=BIAS}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=S0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=S0_N}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=S1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=S1_N}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=A}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=A_N}
C {opin.sym} -400 -330 0 0 {name=p10 lab=Y}
C {opin.sym} -400 -300 0 0 {name=p11 lab=Y_N}
C {iopin.sym} -400 -270 2 0 {name=p12 lab=YSH}
C {lab_pin.sym} 20 -270 3 0 {name=l1 sig_type=std_logic lab=YSH}
C {lab_pin.sym} 180 -270 3 0 {name=l2 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 340 -270 3 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 -200 0 0 {name=l4 sig_type=std_logic lab=S0_N}
C {lab_pin.sym} 120 -200 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 60 -200 2 0 {name=l7 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 220 -200 2 0 {name=l8 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 380 -200 2 0 {name=l9 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 340 -140 2 0 {name=l10 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 -20 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 60 10 0 0 {name=l12 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 180 10 2 0 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 140 70 1 0 {name=l14 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 160 -200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 320 -200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/rppd.sym} 260 -80 0 0 {name=RE
w=0.5e-6
l=0.55e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 10 0 0 {name=M1
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
