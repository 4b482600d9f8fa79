* bexlay crosscheck final_tt_1v76: the chosen bias sizes at tt with VCC = 1.76 V (tt, typ, 27 C)
*
* docs/bias.md, section "Figures", the "tt at 1.76 V" column. Plain ngspice, the
* kit's corner sections loaded directly. Real tail drain {vreal} =
* VCC - 0.2 V - VBE = 1.76 - 0.2 - 0.83 = 0.73 V (VBE at 27 C), the bench's drain.
* Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell is
* included relative to this file (../../build/xschem/bias.spice, made by
* make build/xschem/bias.spice). Figures: see final.inc.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option temp=27
.param vdd=1.76 vreal=0.73
.include ../../build/xschem/bias.spice
.include final.inc
.end
