* bexlay crosscheck tail_ss_bcs_hot: the tail bench (benches/tail.sp) at ss_bcs_hot (ss, bcs/wcs, 1.44 V, 125 C)
*
* docs/bias.md, section "Figures". Plain ngspice, the kit's corner sections
* loaded directly, where signoff supplies them for its own run of the same
* deck. Run by benches/crosscheck/crosscheck.py (make crosscheck), from a run
* folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell
* and the bench are included relative to this file.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerHBT.lib hbt_wcs
.option temp=125
.param vdd=1.44
.include ../../build/xschem/bias.spice
.include ../tail.sp
