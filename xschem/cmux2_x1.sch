v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bexlay cmux2_x1: clamp-controlled 2:1 CML mux (Design Techniques for Low-Voltage
High-Speed Digital Bipolar Circuits, Fig. 3). Y = S0 ? B : A.
Pair Q1-Q2 (A) on tail T1, pair Q3-Q4 (B) on tail T2; loads R1, R2 from NCM; Rsh from VCC to NCM.
Clamp Q5 (base S0) takes T1 when S0 is high; clamp Q6 (base S0_N) takes T2 when S0_N is high.
The clamp collectors return to NCM, so both tails pass Rsh: 333 Ohm x 600 uA = 0.20 V.
C1: a cap_cmim (w=20u l=12u) from NCM (top plate) to VEE (bottom plate) filters the clamps' switching charge.
Sizes: the headroom study, sections 1 "The result" and 4 "Sizing". Every npn13G2 Nx=1 le=0.9u we=0.07u,
substrate on VEE; the kit symbol's SPICE format writes Nx only, so each instance writes le and we.
Tails XM1, XM2: the bias cell's M1 (k = 1). S1, S1_N pass through. LVS reference.} -420 -860 0 0 0.3 0.3 {}
N 440 -640 440 -590 {lab=VCC}
N 440 -530 440 -480 {lab=NCM}
N 360 -480 440 -480 {lab=NCM}
N 440 -480 520 -480 {lab=NCM}
N 360 -480 360 -450 {lab=NCM}
N 520 -480 520 -450 {lab=NCM}
N 520 -480 600 -480 {lab=NCM}
N 600 -480 700 -480 {lab=NCM}
N 360 -390 360 -350 {lab=Y_N}
N 520 -390 520 -350 {lab=Y}
N 20 -230 20 -270 {lab=NCM}
N 180 -230 180 -270 {lab=Y_N}
N 340 -230 340 -270 {lab=Y}
N 580 -230 580 -270 {lab=Y}
N 740 -230 740 -270 {lab=Y_N}
N 900 -230 900 -270 {lab=NCM}
N -20 -200 -40 -200 {lab=S0}
N 140 -200 120 -200 {lab=A}
N 300 -200 280 -200 {lab=A_N}
N 540 -200 520 -200 {lab=B_N}
N 700 -200 680 -200 {lab=B}
N 860 -200 840 -200 {lab=S0_N}
N 20 -200 60 -200 {lab=VEE}
N 180 -200 220 -200 {lab=VEE}
N 340 -200 380 -200 {lab=VEE}
N 580 -200 620 -200 {lab=VEE}
N 740 -200 780 -200 {lab=VEE}
N 900 -200 940 -200 {lab=VEE}
N 20 -170 20 -140 {lab=T1}
N 180 -170 180 -140 {lab=T1}
N 340 -170 340 -140 {lab=T1}
N 20 -140 180 -140 {lab=T1}
N 180 -140 340 -140 {lab=T1}
N 180 -140 180 -110 {lab=T1}
N 580 -170 580 -140 {lab=T2}
N 740 -170 740 -140 {lab=T2}
N 900 -170 900 -140 {lab=T2}
N 580 -140 740 -140 {lab=T2}
N 740 -140 900 -140 {lab=T2}
N 740 -140 740 -110 {lab=T2}
N 140 -80 100 -80 {lab=BIAS}
N 700 -80 660 -80 {lab=BIAS}
N 180 -80 220 -80 {lab=VEE}
N 740 -80 780 -80 {lab=VEE}
N 180 -50 180 -20 {lab=VEE}
N 740 -50 740 -20 {lab=VEE}
C {iopin.sym} -400 -600 2 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -570 2 0 {name=p2 lab=VEE}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=BIAS}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=S0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=S0_N}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=S1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=S1_N}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=A}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=A_N}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=B}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=B_N}
C {opin.sym} -400 -270 0 0 {name=p12 lab=Y}
C {opin.sym} -400 -240 0 0 {name=p13 lab=Y_N}
C {lab_pin.sym} 440 -640 3 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 -480 2 0 {name=l2 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 360 -350 1 0 {name=l3 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 520 -350 1 0 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -270 3 0 {name=l5 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 180 -270 3 0 {name=l6 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 340 -270 3 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 -270 3 0 {name=l8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 740 -270 3 0 {name=l9 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 900 -270 3 0 {name=l10 sig_type=std_logic lab=NCM}
C {lab_pin.sym} -40 -200 0 0 {name=l11 sig_type=std_logic lab=S0}
C {lab_pin.sym} 120 -200 0 0 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -200 0 0 {name=l13 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 520 -200 0 0 {name=l14 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 680 -200 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 840 -200 0 0 {name=l16 sig_type=std_logic lab=S0_N}
C {lab_pin.sym} 60 -200 2 0 {name=l17 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 220 -200 2 0 {name=l18 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 380 -200 2 0 {name=l19 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 620 -200 2 0 {name=l20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 780 -200 2 0 {name=l21 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 940 -200 2 0 {name=l22 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 -140 0 0 {name=l23 sig_type=std_logic lab=T1}
C {lab_pin.sym} 900 -140 2 0 {name=l24 sig_type=std_logic lab=T2}
C {lab_pin.sym} 100 -80 0 0 {name=l25 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 660 -80 0 0 {name=l26 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 220 -80 2 0 {name=l27 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 780 -80 2 0 {name=l28 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 180 -20 1 0 {name=l29 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 740 -20 1 0 {name=l30 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q5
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
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 320 -200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 560 -200 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 720 -200 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 880 -200 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
le=0.9u
we=0.07u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/rppd.sym} 360 -420 0 0 {name=R1
w=0.5e-6
l=1.365e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 520 -420 0 0 {name=R2
w=0.5e-6
l=1.365e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 440 -560 0 0 {name=RSH
w=1e-6
l=1.025e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=M1
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=M2
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 -450 0 0 {name=C1
model=cap_cmim
w=20e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -420 1 0 {name=l90 sig_type=std_logic lab=VEE}
