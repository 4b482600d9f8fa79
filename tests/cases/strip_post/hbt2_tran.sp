* strip post test: two npn13G2 whose terminals follow set waveforms (transient)
*
* Cell hbt2 holds two plain npn13G2 (Nx = 1, bn on 0 V). Each emitter is at
* 0 V and each base at 0.8 V; each collector rests at vrest (0.8 V as
* committed: vbc 0, vce 0.8 V) and moves twice in ramps of 20 ps, so the largest V(b) - V(c) and
* V(c) - V(e) of each device, and their times, are known exactly:
*   device 1: collector down to 0.8 - vbc1 at 0.5 ns, up to vce1 at 2.5 ns
*   device 2: collector up to vce2 at 1.0 ns, down to 0.8 - vbc2 at 2.0 ns
* so device 1's base-collector peak comes before its collector-emitter
* peak and device 2's after. The test (tests/cli/test_strip_post.sh) runs
* copies of this deck with the .param line rewritten, by plain ngspice with
* the kit's models from a run folder holding the kit's .spiceinit,
* PDK=ihp-sg13g2, and gives the folder to scripts/strip_post.py. The control
* block writes what benches/strip.sp writes. Values as committed: device 1
* larger in vbc (0.30 V against 0.20 V), device 2 larger in vce (1.20 V
* against 1.00 V).

.lib cornerHBT.lib hbt_typ
.option temp=27
.param vbc1=0.30 vce1=1.00 vbc2=0.20 vce2=1.20 vrest=0.8

.subckt hbt2 c1 b1 c2 b2
XQ1 c1 b1 0 0 npn13G2 Nx=1
XQ2 c2 b2 0 0 npn13G2 Nx=1
.ends hbt2

VB1 b1 0 0.8
VB2 b2 0 0.8
VC1 c1 0 PWL(0 {vrest} 0.49n {vrest} 0.51n {0.8 - vbc1} 0.6n {0.8 - vbc1} 0.62n {vrest} 2.49n {vrest} 2.51n {vce1} 2.6n {vce1} 2.62n {vrest} 3n {vrest})
VC2 c2 0 PWL(0 {vrest} 0.99n {vrest} 1.01n {vce2} 1.1n {vce2} 1.12n {vrest} 1.99n {vrest} 2.01n {0.8 - vbc2} 2.1n {0.8 - vbc2} 2.12n {vrest} 3n {vrest})
Xdut c1 b1 c2 b2 hbt2

.control
set num_threads=1
tran 10p 3n 0 10p
set filetype=binary
write strip_tran.raw
listing e > strip_list.txt
.endc
.end
