* bus post test: two npn13G2 and a bus pair BY/BY_N on set waveforms (transient)
*
* Cell hbt2 holds two plain npn13G2 (Nx = 1, bn on 0 V). Each emitter is at
* 0 V and each base at 0.8 V; each collector rests at 0.8 V (vbc 0 V, vce
* 0.8 V) and dips or rises in flat steps of 90 ps with 20 ps ramps, so each
* device's largest V(b) - V(c) and V(c) - V(e) and their times are known:
*   device 1: vbc vbc1o at 0.31 ns, vbc vbc1i at 1.61 ns, vce vce1 at 2.31 ns
*   device 2: vce vce2 at 0.71 ns, vbc vbc2i at 1.11 ns, vbc vbc2o at 2.51 ns
* The test (tests/cli/test_bus_post.sh) gives the post the handover window
* 1 ns to 2 ns (--handover 1e-9 2e-9): vbc1i and vbc2i lie inside it, vbc1o
* before it and vbc2o after it. A slot set to 0 leaves that collector at rest.
*
* The bus lines: BY at 1.0 V throughout; BY_N at 1.0 V + d, where the
* differential d = V(BY_N) - V(BY) is
*   -dfin up to 0.5 ns, a ramp to dfin at 0.9 ns (before the window: it
*   does not count), dfin to 1.2 ns, a ramp to dfin * (1 - dip) at 1.3 ns, a
*   ramp back to dfin at 1.5 ns, dfin to the end (3 ns).
* So d at 2 ns is dfin, its largest departure in the window is dip * |dfin|
* at 1.3 ns, and for dip > 2 % it last lies more than 2 % of |dfin| away at
* 1.3 ns + 0.2 ns * (1 - 0.02 / dip) (1.492 ns for dip = 0.5): settle_ps is
* that time less 1 ns, within one time step (10 ps).
*
* The test runs copies of this deck with .param lines rewritten, by plain
* ngspice with the kit's models from a run folder holding the kit's
* .spiceinit, PDK=ihp-sg13g2, and gives the folder to scripts/bus_post.py.
* The control block writes what benches/bus.sp writes. Values as committed:
* device 1 peaks in vbc inside the window (0.25 V), device 2 higher outside
* it (0.35 V); device 1 larger in vce (1.20 V against 1.00 V); a dip of
* 50 % of a 0.3 V differential.

.lib cornerHBT.lib hbt_typ
.option temp=27
.param vbc1o=0
.param vbc1i=0.25
.param vbc2i=0
.param vbc2o=0.35
.param vce1=1.20
.param vce2=1.00
.param dfin=0.3
.param dip=0.5

.subckt hbt2 c1 b1 c2 b2
XQ1 c1 b1 0 0 npn13G2 Nx=1
XQ2 c2 b2 0 0 npn13G2 Nx=1
.ends hbt2

VB1 b1 0 0.8
VB2 b2 0 0.8
VC1 c1 0 PWL(0 0.8 0.29n 0.8 0.31n {0.8 - vbc1o} 0.4n {0.8 - vbc1o} 0.42n 0.8
+ 1.59n 0.8 1.61n {0.8 - vbc1i} 1.7n {0.8 - vbc1i} 1.72n 0.8
+ 2.29n 0.8 2.31n {vce1} 2.4n {vce1} 2.42n 0.8 3n 0.8)
VC2 c2 0 PWL(0 0.8 0.69n 0.8 0.71n {vce2} 0.8n {vce2} 0.82n 0.8
+ 1.09n 0.8 1.11n {0.8 - vbc2i} 1.2n {0.8 - vbc2i} 1.22n 0.8
+ 2.49n 0.8 2.51n {0.8 - vbc2o} 2.6n {0.8 - vbc2o} 2.62n 0.8 3n 0.8)
Xdut c1 b1 c2 b2 hbt2

VBY by 0 1.0
VBYN by_n 0 PWL(0 {1.0 - dfin} 0.5n {1.0 - dfin} 0.9n {1.0 + dfin} 1.2n {1.0 + dfin}
+ 1.3n {1.0 + dfin * (1 - dip)} 1.5n {1.0 + dfin} 3n {1.0 + dfin})

.control
set num_threads=1
tran 10p 3n 0 10p
set filetype=binary
write bus_tran.raw
listing e > bus_list.txt
.endc
.end
