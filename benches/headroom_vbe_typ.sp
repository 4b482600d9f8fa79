* bexlay headroom_vbe_typ: npn13G2 VBE at IC = 100 uA, 300 uA, 1 mA, VCE = 0.6 V, hbt_typ, -40 / 27 / 125 C
*
* Part of the headroom study (architecture section 3): VBE of one npn13G2
* Nx=1 at three collector currents and three temperatures, HBT corner
* hbt_typ of the kit's cornerHBT.lib (the vbic_* multipliers of IS, IBEI, RE,
* RBX, ... on the kit's model npn13G2_NX_vbic). Circuit, loop and output
* columns: benches/headroom_vbe_body.inc. The temperature is set by
* "option temp" inside the run loop (TNOM is the model's 27 C).
*
* Run (ngspice 45; .spiceinit is read from the working directory, so copy the
* kit's one there; one process, one thread, about 0.6 s), from the
* repository root:
*   mkdir -p build/headroom && cd build/headroom
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../benches/headroom_vbe_typ.sp
* or all headroom decks at once: bash scripts/run_headroom_decks.sh
* The body is included relative to this file.

.lib cornerHBT.lib hbt_typ
.control
set hbtcorner = hbt_typ
.endc
.include headroom_vbe_body.inc
.end
