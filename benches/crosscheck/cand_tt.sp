* bexlay crosscheck cand_tt: the bias-cell candidates at tt (tt, typ, 1.6 V, 27 C)
*
* docs/bias.md, section "Chosen sizes", the candidate tables. Tail drain
* {vd} = 1.6 - 0.2 - 0.83 = 0.57 V (real = bench at tt).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. Candidates and
* figures: see cand.inc.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option temp=27
.param vdd=1.6 vd=0.57
.include cand.inc
.end
