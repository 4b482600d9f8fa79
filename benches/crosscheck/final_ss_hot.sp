* bexlay crosscheck final_ss_hot: the chosen bias sizes at ss_hot (ss, wcs, 1.44 V, 125 C)
*
* docs/bias.md, section "Figures": the cross-check table (and for tt and
* ss_hot, the tail bench's column, bench_*). Plain ngspice, the
* kit's corner sections loaded directly. Real tail drain {vreal} =
* VCC - 0.2 V - VBE = 1.44 - 0.2 - 0.735 = 0.505 V (VBE at 125 C).
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell is
* included relative to this file (../../build/xschem/bias.spice, made by
* make build/xschem/bias.spice). Figures: see final.inc.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.option temp=125
.param vdd=1.44 vreal=0.505
.include ../../build/xschem/bias.spice
.include final.inc
.end
