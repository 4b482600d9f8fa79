* expect: finger width 150 nm is too narrow for a contact (300 nm at least: Cnt_a + 2 Cnt_c)
* line: 6
* w = 0.15 um, the kit's narrowest lv NMOS: too narrow for the drawn
* source/drain contact; refused with the netlist's file and line.
.subckt c VCC VEE BIAS S0 S0_N S1 S1_N A
XM1 A BIAS VEE VEE sg13_lv_nmos w=0.15u l=0.13u
.ends c
