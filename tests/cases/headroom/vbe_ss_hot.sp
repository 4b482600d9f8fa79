* headroom post test: lone npn13G2 VBE at ss_hot (hbt_wcs, 1.44 V, 125 C), vir = hand I R at ss_hot (see vbe.inc)
.lib cornerHBT.lib hbt_wcs
.option temp=125
.param vcc=1.44 vir=0.328813
.include vbe.inc
.end
