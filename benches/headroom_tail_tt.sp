* bexlay headroom_tail_tt: the sg13_lv_nmos tail (w=16u ng=8, l=1u and l=2u) near its saturation edge, mos_tt, 27 C
*
* Part of the headroom study (architecture section 3): how low the tail's
* VDS may go. Each tail size's gate is set to the VGS that gives 300 uA at
* VDS = 0.6 V at this corner and temperature; VDS then sweeps 0 .. 1.0 V.
* MOS corner mos_tt of the kit's cornerMOSlv.lib; temperature(s): 27 C, set by
* "option temp" inside the run loop. Circuit, saturation-edge definitions
* and output columns: benches/headroom_tail_body.inc.
*
* Run (ngspice 45 with the kit's PSP 103 OSDI model; .spiceinit is read from
* the working directory, so copy the kit's one there; one process, one
* thread, about 0.4 s per deck, 0.6 s for two temperatures), from the
* repository root:
*   mkdir -p build/headroom && cd build/headroom
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../benches/headroom_tail_tt.sp
* or all headroom decks at once: bash scripts/run_headroom_decks.sh
* The body is included relative to this file.

.lib cornerMOSlv.lib mos_tt
.control
set moscorner = mos_tt
set temps = ( 27 )
.endc
.include headroom_tail_body.inc
.end
