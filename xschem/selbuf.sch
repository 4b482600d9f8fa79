v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bexlay selbuf: the strip's select buffer (Design Techniques for Low-Voltage High-Speed Digital Bipolar
Circuits, Fig. 8, buffer/level shifter). S0 = A, S0_N = not A: Type II input A, A_N in, Type I pair S0, S0_N out.
Emitter followers Q1 (base A) and Q2 (base A_N), collectors on NC; common-base Q4 (emitter C, shared with Q1,
collector S0) and Q3 (emitter D, shared with Q2, collector S0_N), both bases on VB.
R3 (A to VB) and R4 (A_N to VB), 10 kOhm each: VB is the input's common mode. Loads RS0, RS0N 1500 Ohm from VCC;
RC 333 Ohm from VCC to NC. rppd w x l: R3, R4 0.5u x 19.415u; RS0, RS0N 0.5u x 2.68u; RC 1u x 1.025u.
Every npn13G2 Nx=1 le=0.9u we=0.07u, substrate on VEE; the kit symbol's SPICE format writes Nx only, so each instance writes le and we.
Tails XMC (C), XMD (D): the bias cell's M1 (k = 1), w=16u l=1u ng=8. S1, S1_N pass through. LVS reference.} -420 -920 0 0 0.3 0.3 {}
N 20 -450 20 -480 {lab=VCC}
N 340 -450 340 -480 {lab=VCC}
N 580 -450 580 -480 {lab=VCC}
N 20 -480 340 -480 {lab=VCC}
N 340 -480 580 -480 {lab=VCC}
N 580 -480 660 -480 {lab=VCC}
N 20 -390 20 -310 {lab=NC}
N 20 -310 20 -230 {lab=NC}
N 340 -390 340 -310 {lab=S0}
N 340 -310 340 -230 {lab=S0}
N 580 -390 580 -310 {lab=S0_N}
N 580 -310 580 -230 {lab=S0_N}
N 900 -230 900 -270 {lab=NC}
N 420 -330 420 -360 {lab=A}
N 500 -330 500 -360 {lab=A_N}
N 420 -270 420 -200 {lab=VB}
N 500 -270 500 -200 {lab=VB}
N 380 -200 420 -200 {lab=VB}
N 420 -200 460 -200 {lab=VB}
N 460 -200 500 -200 {lab=VB}
N 500 -200 540 -200 {lab=VB}
N -20 -200 -60 -200 {lab=A}
N 940 -200 980 -200 {lab=A_N}
N 20 -200 60 -200 {lab=VEE}
N 340 -200 300 -200 {lab=VEE}
N 580 -200 620 -200 {lab=VEE}
N 900 -200 860 -200 {lab=VEE}
N 20 -170 20 -140 {lab=C}
N 340 -170 340 -140 {lab=C}
N 20 -140 180 -140 {lab=C}
N 180 -140 340 -140 {lab=C}
N 180 -140 180 -110 {lab=C}
N 580 -170 580 -140 {lab=D}
N 900 -170 900 -140 {lab=D}
N 580 -140 740 -140 {lab=D}
N 740 -140 900 -140 {lab=D}
N 740 -140 740 -110 {lab=D}
N 140 -80 100 -80 {lab=BIAS}
N 700 -80 660 -80 {lab=BIAS}
N 180 -80 220 -80 {lab=VEE}
N 740 -80 780 -80 {lab=VEE}
N 180 -50 180 -20 {lab=VEE}
N 740 -50 740 -20 {lab=VEE}
C {iopin.sym} -400 -600 2 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -570 2 0 {name=p2 lab=VEE}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=BIAS}
C {opin.sym} -400 -510 0 0 {name=p4 lab=S0}
C {opin.sym} -400 -480 0 0 {name=p5 lab=S0_N}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=S1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=S1_N}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=A}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=A_N}
C {lab_pin.sym} 660 -480 2 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -310 0 0 {name=l2 sig_type=std_logic lab=NC}
C {lab_pin.sym} 900 -270 3 0 {name=l3 sig_type=std_logic lab=NC}
C {lab_pin.sym} 340 -310 0 0 {name=l4 sig_type=std_logic lab=S0}
C {lab_pin.sym} 580 -310 2 0 {name=l5 sig_type=std_logic lab=S0_N}
C {lab_pin.sym} 420 -360 3 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 -360 3 0 {name=l7 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 460 -200 1 0 {name=l8 sig_type=std_logic lab=VB}
C {lab_pin.sym} -60 -200 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 -200 2 0 {name=l10 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 60 -200 2 0 {name=l11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 -200 0 0 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 620 -200 2 0 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 860 -200 0 0 {name=l14 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 -140 0 0 {name=l15 sig_type=std_logic lab=C}
C {lab_pin.sym} 900 -140 2 0 {name=l16 sig_type=std_logic lab=D}
C {lab_pin.sym} 100 -80 0 0 {name=l17 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 660 -80 0 0 {name=l18 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 220 -80 2 0 {name=l19 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 780 -80 2 0 {name=l20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 180 -20 1 0 {name=l21 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 740 -20 1 0 {name=l22 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 360 -200 0 1 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 560 -200 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 920 -200 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=R3
w=0.5e-6
l=19.415e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R4
w=0.5e-6
l=19.415e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 340 -420 0 0 {name=RS0
w=0.5e-6
l=2.68e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 580 -420 0 0 {name=RS0N
w=0.5e-6
l=2.68e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 20 -420 0 0 {name=RC
w=1e-6
l=1.025e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=MC
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MD
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
