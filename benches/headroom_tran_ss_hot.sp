* bexlay headroom study: transient, 1 Gb/s data and a select clock, ss_hot (ss, wcs/wcs, 1.44 V, 125 C)
* Level plan: Type II high 0.2 V below VCC, Type II swing 0.25 V, Type I
* swing 0.4 V, 300 uA tails (docs/headroom.md). Plain ngspice 45, the kit's
* corner sections loaded directly. Run from a folder holding the kit's
* .spiceinit, with PDK=ihp-sg13g2 (make headroom runs every headroom deck so,
* in build/headroom). The bias cell is included as drawn
* (../build/xschem/bias.spice, made by make build/xschem/bias.spice).
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerHBT.lib hbt_wcs
.option temp=125
.param vdd=1.44 dnom=0.2 snom=0.25 sinom=0.4 inom=300u wl=0.5u
.include ../build/xschem/bias.spice
.include headroom_cells.inc
.include headroom_tran.inc
.end
