v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcell: test input of tests/cli/test_xschem_netlist.sh. Ports A B Y, in this order; one rppd from A to Y, body B.} -200 -260 0 0 0.2 0.2 {}
N 100 -160 100 -130 {lab=A}
N 100 -70 100 -40 {lab=Y}
C {ipin.sym} -100 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -100 -130 0 0 {name=p2 lab=B}
C {opin.sym} -100 -100 0 0 {name=p3 lab=Y}
C {lab_pin.sym} 100 -160 3 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -40 1 0 {name=l2 sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R1
w=0.5e-6
l=1e-6
model=rppd
body=B
spiceprefix=X
b=0
m=1
}
