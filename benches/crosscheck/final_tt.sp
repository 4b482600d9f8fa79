* bexlay crosscheck final_tt: the chosen bias sizes at tt (tt, typ, 1.6 V, 27 C)
*
* docs/bias.md, section "Figures": the cross-check table (and for tt and
* ss_hot, the tail bench's column, bench_*). Plain ngspice, the
* kit's corner sections loaded directly. Real tail drain {vreal} =
* VCC - 0.2 V - VBE = 1.6 - 0.2 - 0.83 = 0.57 V (VBE at 27 C).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell is
* included relative to this file (../../build/xschem/bias.spice, made by
* make build/xschem/bias.spice). Figures: see final.inc.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option temp=27
.param vdd=1.6 vreal=0.57
.include ../../build/xschem/bias.spice
.include final.inc
.end
