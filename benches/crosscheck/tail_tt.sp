* bexlay crosscheck tail_tt: the tail bench (benches/tail.sp) at tt (tt, typ/typ, 1.6 V, 27 C)
*
* docs/bias.md, section "Figures". Plain ngspice, the kit's corner sections
* loaded directly, where signoff supplies them for its own run of the same
* deck. Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run
* folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell
* and the bench are included relative to this file.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.option temp=27
.param vdd=1.6
.include ../../build/xschem/bias.spice
.include ../tail.sp
