* bexlay crosscheck cand_ss_cold: the bias-cell candidates at ss_cold (ss, wcs, 1.44 V, -40 C)
*
* docs/bias.md, section "Chosen sizes", the candidate tables. Tail drain
* {vd} = 1.44 - 0.2 - 0.892 = 0.348 V, the real drain (VBE at -40 C).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. Candidates and
* figures: see cand.inc.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.option temp=-40
.param vdd=1.44 vd=0.348
.include cand.inc
.end
