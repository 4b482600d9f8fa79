* bexlay crosscheck rcheck: rppd alone at 1 V, res_typ, 27 C
*
* docs/bias.md, section "Hand calculation: R1 and Iref": the kit's rppd
* (w = 0.5 um, l = 6 um, b = 0, body on 0 V) with 1 V across it, against the
* hand figure 140 + 260 x 6 / 0.512 = 3186.9 Ohm (2 x 70 Ohm of ends plus
* rsh_rppd x l / (w + 12 nm)).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2.
* Figure: r_l6_ohm = 1 V / I (Ohm).

.lib cornerRES.lib res_typ
.option temp=27
V1 A 0 1
XR A 0 0 rppd w=0.5e-6 l=6e-6 m=1 b=0

.control
set num_threads=1
set numdgt=10
op
let r_l6_ohm = 1 / (-i(V1))
print r_l6_ohm
.endc
.end
