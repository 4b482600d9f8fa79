* headroom post test: two npn13G2 at set terminal voltages (operating point)
*
* Cell hbt2 holds two plain npn13G2 (Nx = 1, bn on 0 V); ideal sources set
* each terminal, so V(b) - V(c) and V(c) - V(e) of each are known exactly.
* Q2's emitter is node 0 itself (the post takes node 0 as 0 V).
* The test (tests/cli/test_headroom_post.sh) runs copies of this deck with
* the .param line below rewritten, by plain ngspice with the kit's models
* from a run folder holding the kit's .spiceinit, PDK=ihp-sg13g2, and gives
* the folder to scripts/headroom_post.py. The control block writes what
* benches/headroom.sp writes. Values as committed: case "device 1 larger"
* (vbc 0.25 V and 0.20 V, vce 0.55 V and 0.50 V).

.lib cornerHBT.lib hbt_typ
.option temp=27
.param vc1=0.55 vb1=0.80 ve1=0 vc2=0.50 vb2=0.70

.subckt hbt2 c1 b1 e1 c2 b2
XQ1 c1 b1 e1 0 npn13G2 Nx=1
XQ2 c2 b2 0 0 npn13G2 Nx=1
.ends hbt2

VC1 c1 0 {vc1}
VB1 b1 0 {vb1}
VE1 e1 0 {ve1}
VC2 c2 0 {vc2}
VB2 b2 0 {vb2}
Xdut c1 b1 e1 c2 b2 hbt2

.control
set num_threads=1
op
set filetype=ascii
write headroom_op.raw all
listing e > headroom_list.txt
.endc
.end
