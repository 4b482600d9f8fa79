* bexlay crosscheck cand_ss_hot: the bias-cell candidates at ss_hot (ss, wcs, 1.44 V, 125 C)
*
* docs/bias.md, section "Chosen sizes", the candidate tables. Tail drain
* {vd} = 1.44 - 1.03 = 0.41 V, the bench's drain (benches/tail.sp).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. Candidates and
* figures: see cand.inc.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.option temp=125
.param vdd=1.44 vd=0.41
.include cand.inc
.end
