v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -120 -80 -80 -80 {}
L 4 -120 -60 -80 -60 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 -20 -80 -20 {}
L 4 -120 0 -80 0 {}
L 4 -120 20 -80 20 {}
L 4 -120 40 -80 40 {}
L 4 -120 60 -80 60 {}
L 4 -120 80 -80 80 {}
L 4 80 -60 120 -60 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VCC dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VEE dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=BIAS dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=S0_N dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=S1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=S1_N dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=A dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=A_N dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=Y dir=out}
B 5 117.5 17.5 122.5 22.5 {name=Y_N dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=YSH dir=inout}
T {VCC} -75 -86 0 0 0.15 0.15 {}
T {VEE} -75 -66 0 0 0.15 0.15 {}
T {BIAS} -75 -46 0 0 0.15 0.15 {}
T {S0} -75 -26 0 0 0.15 0.15 {}
T {S0_N} -75 -6 0 0 0.15 0.15 {}
T {S1} -75 14 0 0 0.15 0.15 {}
T {S1_N} -75 34 0 0 0.15 0.15 {}
T {A} -75 54 0 0 0.15 0.15 {}
T {A_N} -75 74 0 0 0.15 0.15 {}
T {Y} 75 -26 0 1 0.15 0.15 {}
T {Y_N} 75 14 0 1 0.15 0.15 {}
T {YSH} 75 -66 0 1 0.15 0.15 {}
T {@symname} -30 -115 0 0 0.25 0.25 {}
T {@name} -30 100 0 0 0.2 0.2 {}
T {Y = A, Y_N = A_N if S0, else z} -75 -145 0 0 0.15 0.15 {}
