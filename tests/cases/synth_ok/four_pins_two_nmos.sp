* Four pin nets on two small NMOS, in a cell two devices wide. It was a
* refusal case while each net had one Metal2 trunk on the pin grid ("no
* Metal2 trunk position for net C keeps its spacing"); the grid router
* (src/route/maze.cpp) joins it on Metal1 and Metal2, so it now must
* synthesise. A router that finds no path fails by name (tests/unit/
* test_maze.cpp).
.subckt c VCC VEE BIAS S0 S0_N S1 S1_N A B C D
XM1 A B C VEE sg13_lv_nmos w=1u l=0.13u
XM2 D B C VEE sg13_lv_nmos w=1u l=0.13u
.ends c
