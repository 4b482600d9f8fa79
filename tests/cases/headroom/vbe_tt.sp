* headroom post test: lone npn13G2 VBE at tt (hbt_typ, 1.6 V, 27 C), vir = hand I R at tt (see vbe.inc)
.lib cornerHBT.lib hbt_typ
.option temp=27
.param vcc=1.6 vir=0.300984
.include vbe.inc
.end
