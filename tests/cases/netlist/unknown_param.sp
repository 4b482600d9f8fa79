* expect: unknown parameter 'wl' for sg13_lv_pmos
* line: 4
.subckt load VCC Y
XM1 Y Y VCC VCC sg13_lv_pmos w=1u l=0.5u wl=1u
.ends load
