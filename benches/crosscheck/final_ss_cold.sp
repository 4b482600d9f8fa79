* bexlay crosscheck final_ss_cold: the chosen bias sizes at ss_cold (ss, wcs, 1.44 V, -40 C)
*
* docs/bias.md, section "Figures", the cross-check table. Plain ngspice, the
* kit's corner sections loaded directly. Real tail drain {vreal} =
* VCC - 0.2 V - VBE = 1.44 - 0.2 - 0.892 = 0.348 V (VBE at -40 C).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell is
* included relative to this file (../../build/xschem/bias.spice, made by
* make build/xschem/bias.spice). Figures: see final.inc.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.option temp=-40
.param vdd=1.44 vreal=0.348
.include ../../build/xschem/bias.spice
.include final.inc
.end
