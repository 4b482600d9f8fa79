* bexlay crosscheck final_ff_cold: the chosen bias sizes at ff_cold (ff, bcs, 1.76 V, -40 C)
*
* docs/bias.md, section "Figures", the cross-check table. Plain ngspice, the
* kit's corner sections loaded directly. Real tail drain {vreal} =
* VCC - 0.2 V - VBE = 1.76 - 0.2 - 0.876 = 0.684 V (VBE as docs/bias.md takes it for ff_cold).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell is
* included relative to this file (../../build/xschem/bias.spice, made by
* make build/xschem/bias.spice). Figures: see final.inc.

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.option temp=-40
.param vdd=1.76 vreal=0.684
.include ../../build/xschem/bias.spice
.include final.inc
.end
