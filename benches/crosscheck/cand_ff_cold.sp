* bexlay crosscheck cand_ff_cold: the bias-cell candidates at ff_cold (ff, bcs, 1.76 V, -40 C)
*
* docs/bias.md, section "Chosen sizes", the candidate tables. Tail drain
* {vd} = 1.76 - 0.2 - 0.876 = 0.684 V, the real drain (VBE as docs/bias.md takes it for ff_cold).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. Candidates and
* figures: see cand.inc.

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.option temp=-40
.param vdd=1.76 vd=0.684
.include cand.inc
.end
