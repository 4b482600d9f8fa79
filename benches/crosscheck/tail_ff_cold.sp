* bexlay crosscheck tail_ff_cold: the tail bench (benches/tail.sp) at ff_cold (ff, bcs/bcs, 1.76 V, -40 C)
*
* docs/bias.md, section "Figures". Plain ngspice, the kit's corner sections
* loaded directly, where signoff supplies them for its own run of the same
* deck. Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run
* folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell
* and the bench are included relative to this file.

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerHBT.lib hbt_bcs
.option temp=-40
.param vdd=1.76
.include ../../build/xschem/bias.spice
.include ../tail.sp
