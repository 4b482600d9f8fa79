# Review table

Each finding of the plan's design review (the architecture's companion
document, "Design review of the architecture"), and each case of the second
review of the plan, with the test or run that covers it and its state.
States: covered (the named test or run exists and passes), open (listed in
signoff/pending with its reason), not built yet (the part it concerns does
not exist yet; listed in signoff/pending).

## Design review

| finding | what | covered by | state |
|---|---|---|---|
| O1 | selbuf's emitter follower cannot make Type I | selbuf (cells/selbuf.sp) in Fig. 8's arrangement: followers into common-base transistors whose loads sit on VCC (Rsh = 0), bias recovered from the inputs; no follower drives a base. signoff logic of selbuf on its extraction, Type II in and Type I out, at all six corners, ss_cold included (24 of 24 items); the strip bench (benches/strip.sp: ringend, bias, selbuf, cmux2_x1, ringend on signoff's extraction) passes A and B at all six corners with Type I from selbuf: rows strip_pass_a, strip_pass_b, strip_swing (at least 0.17 V; least 0.182 V at ss_bcs_hot with selbuf's 1500 Ohm loads), S0 high 0.002 V and low 0.337 V below VCC at ss_cold (docs/cells/selbuf.md, `make check`) | covered |
| O2 | trid_x1's disabled state is not a float | trid_x1's three-state view (Verilog `S0 ? A : 1'bz`, Liberty three_state !S0 by scripts/function_lib.py) run first on its schematic with `make schematic-logic`: signoff judges z as a line that reads 0 under a pull to VEE and 1 under a pull to VCC; with one busload on the cell's VCC source as fixture and Y judged in [vdd - 0.24, vdd - 0.18], 24 of 24 items at six corners (the plan's window failed the z steps at the ff corners: docs/cells/trid_x1.md, "Logic"); on the layout signoff's logic passes trid_x1 on its extraction at six corners; the two-driver bus bench (benches/bus.sp) holds the idle bus at a Type II high (rows bus_idle_high, bus_idle_low) | covered: signoff logic and spec in `make check`; the three-state timing arcs are not characterised (plan:liberty:tables) |
| O3 | energy of a constant-current cell | Liberty energy and leakage by signoff's own definition on the same netlist: scripts/characterise.py on signoff's extraction of cmux2_x1 (docs/liberty.md, "Measured tables"); the standing power of both tails is its leakage (976.9 uW at tt, 977 fJ each ns), against a switching energy of +-0.05 fJ an edge of A and +1.2 / -2.1 fJ of S0 beyond it (tt), and about -C vdd^2 / 2 an output edge by signoff's definition, which subtracts a full-rail swing from a 0.25 V one | covered for cmux2_x1: signoff arcs compares leakage and energy (681 of 681 items, `make check`); the cells to come not built yet |
| O4 | rebuilt views written onto their committed paths | the Makefile writes build/ only; `make views` copies; signoff `[[rebuilt]]` compares lef/, lib/ and rules/sg13g2.json with build/ | covered: signoff's rebuilt check in `make check` |
| O5 | kpex netlist names | kpex used as `extracted` only if it matches ports and names | not built yet (plan:measure) |
| L1 | supply derived from one cell; lv NMOS ratings | the headroom study derives the supply over cmux2, trid, selbuf and bias (docs/headroom.md sections 3 and 5: selbuf binds; window 1.54 V to 1.73 V nominal, 1.6 V chosen); bias's tail bench rows tail_vgs, tail_vds and tail_saturation (at most 1.5 V, the kit's cornerMOSlv.lib; sat_ratio at least 0.90) at six corners on the extracted bias cell, its lowest replica at selbuf's tail node; the strip bench probes selbuf's own tail drain on its extraction: 0.234 V at ss_cold against the tail bench's 0.236 V (docs/cells/selbuf.md, "Levels"); the headroom rows vbc_forward and vce_breakdown hold selbuf and cmux2_x1 on their extraction (largest VCE 1.127 V in selbuf at ss_cold) | covered |
| L2 | the rule reader rejects the kit's own table | unit tests of `bexlay rules` on the kit: Cnt_c_sram (6 nm, off grid, kept), Act_d (122000 nm2), Mn_d (144000 nm2, an area), LBE_h (text, not applicable); the rule probe draws every drawable entry from the table the reader wrote | covered: tests/unit/test_rules.cpp, `make probe` |
| L3 | the rule probe is one-sided and misses most of the table | maximal-deck rules read with their deck lines (NW_a, Gat_c, pSD_c, M1_c1, V1_c1 unit tests; M2.c1 and M3.c1 kept with their inline values); the two-sided probe, `make probe` (docs/probe.md), tests/cli/test_rule_probe.sh | reader covered (tests/unit/test_rules.cpp); probe covered: 55 of the 57 drawable entries pass both ways; open: the 2 misses, both in the kit's maximal deck (probe:Cnt_b1, probe:CntB_g1) |
| L4 | cmux2_stk at its own supply | its own configuration, signoff/bexlay_stk.toml | not built yet (plan:cell:cmux2_stk) |
| L5 | no high corner | ff_cold (ff, bcs, 1.76 V, -40 C) and ss_cold (ss, wcs, 1.44 V, -40 C) in signoff/bexlay.toml beside tt, ss_hot and the two case-4 corners; the tail bench's rows hold at all six (394.6 uA and sat_ratio 0.963 at ff_cold, docs/bias.md); the headroom study at ff_cold: swing 0.307 V, base-collector forward bias 0.315 V DC and 0.351 V transient | covered: signoff spec at six corners (`make check`), `make headroom` |
| L6 | one select per row | four select tracks and BIAS in the frame (frames/tall.json); strips placed by script: scripts/block/place.tcl places each strip of the strip file (blocks/strips/strips.txt) in a row of its own, marks each strip's track nets special so that the router leaves them, and refuses a strip whose cells do not share each track net and two strips that share one (tests/cli/test_block_place.sh) | covered: frame (docs/frame.md; signoff abutment); placement: the routed block blocks/strips, four strips with four select sets, passes signoff's routed check (DRC and LVS; docs/block.md, "Sign-off") |
| L7 | the spacing fault depends on a drawn limit | the loosened-spacing patch names an entry drawn at its limit: Cnt_f (the kit's Cnt.f, Cont on Activ to GatPoly, 110 nm), which draw_mos draws exactly at its limit beside every gate finger (96 pairs at 110 nm in bias; the grid router that came with cmux2_x1 left draw_mos as it was); signoff's [[fault]] loosen_spacing lowers it to 105 nm and re-synthesises | covered: signoff's faults check in `make check` catches it by drc:bias/Cnt.f (96 errors) with cmux2_x1 in the library, beside swap_select, npn_nx and ring_gap (4 of 4, 137 s); the clean copy's drc passes |
| B1 | CI time | the budget table; 3 x 3 Liberty grids; the routed block in about 10 s (docs/block.md) | covered: .ci/run prints its time on each run; on a clean clone of 122e8c6 (the routed block's landing) with an empty HOME on 2 cores, 2026-12-20: 2494 s, under the 60 minutes of the budget table (the block's route 3.7 s of it); at a46848c (the select-levels landing, strip_lib and bus_lib added) 3354 s, 246 s under it (docs/ci.md) |
| B2 | order of work | every cell lands with Liberty and Verilog: bias and ringend function-only, cmux2_x1 with measured tables (lib/, verilog/) | covered for bias, ringend and cmux2_x1 |
| B3 | rule probe cost | one generated probe GDS, one run_drc.py (flat, one process, 2 KLayout threads) | covered: `make probe` prints the run's time, 26.5 s (docs/probe.md) |
| B4 | second configuration | one signoff run per configuration | not built yet (plan:cell:cmux2_stk) |
| B5 | raw file size | benches .save only what they measure | covered for the tail bench (operating point only, no raw file) and the headroom decks (measured inside ngspice, no raw file written); the headroom bench writes one operating point (ASCII) |
| F1 | the frame breaks npnG2.c once an HBT is in a cell | the ring rows' pSD runs 0.20 past each cell side (frames/tall.json ring.psd_overhang, docs/frame.md); the end cap's rows start at its vertical ring side | covered: signoff drc of cmux2_x1 and abutment of every pair of built cells (`make check`) |
| F2 | the load row starts too low | load row from y 11.22 (frames/tall.json regions.load); in cmux2_x1 the rppd EXTBlock spans y 12.26 to 13.66 (read from build/gds/cmux2_x1.gds with klayout.db) | covered: signoff drc of cmux2_x1 (pSD.b, EXTB.c, npnG2.d2, Sal.d clean) |
| F3 | N+ Activ too close to TRANS | hbt.n_activ_top = 3.49 in frames/tall.json; synth refuses a MOS whose Activ reaches above it (src/place/place.cpp), though today the gate strap above the Activ (0.48 with Gat.c) and the MOS row's top (3.80) keep it at 3.32 or lower, so no netlist reaches that refusal; the frame reader refuses a limit above the MOS row (tests/unit/test_lef.cpp, 3.80 read, 3.805 refused); cmux2_x1's N+ Activ tops at 2.80 (klayout.db on its GDS) | covered: signoff drc of cmux2_x1 (npnG2.d.N_Activ clean) |
| F4 | the ring's inset from the cell side is undefined | the first PCell's ring Activ starts at x = 0 and the last ring side runs to the cell's right side, pSD 0.20 past both (src/synth/synth.cpp draw_hbt_ring) | covered: signoff abutment (cmux2_x1 beside itself and the other cells, both flips) |
| ring | every npn13G2 in a closed ptap ring (architecture section 7, own checks) | `bexlay ring` (src/ring, docs/ring.md): the loop of Activ AND pSD AND Metal1 at least the frame's ring width around each TRANS, Cont on four sides, on VEE, HBT count against the netlist; tests/unit/test_ring.cpp (at width, one grid step narrower, a one-step gap on each side, two HBTs sharing a side, missing and garbled GDS, another net) and tests/cli/test_ring.sh; `make ring` on every built cell; signoff [[fault]] ring_gap | covered: `make ring` passes on cmux2_x1 (6 HBTs) and finds none in bias and ringend; ring_gap caught (the command exits 2 and prints OPEN) |
| N1 | the paper's clamp return makes the clock-mode supply peak | the quiet bench (benches/quiet.sp) on cmux2_x1's extraction at six corners: with the clamp collectors on NCM alone the clock ratio was 0.60 to 0.96 (every corner missed 0.25); with C1, a cap_cmim of about 360 fF from NCM to VEE, 0.044 to 0.068 and the held ratio 0.021 to 0.036, every row met, stretch included (docs/quiet.md, "Attempts") | covered |
| N2 | the level plan sits on the base-collector limit | the headroom study's levels: swing 0.25 V, so VBC = swing = 0.315 V DC and 0.351 V with overshoot at ff_cold (the paper's 0.4 V gives 0.494 V and 0.550 V there; docs/headroom.md section 6); the headroom rows on built cells | study covered (`make headroom`); rows not met yet: no built cell has an HBT (bexlay:spec:vbc_forward) |
| R1 | parallel KLayout runs collide | every KLayout run goes through scripts/klayout_run.sh (its own TMPDIR in its run folder): make's PCell export, the unit test's export, the CLI tests; tests/cli/test_klayout_parallel.sh starts four exports at once, five rounds | covered: tests/cli/test_klayout_parallel.sh in `make check` |
| S1 | a device parameter is dropped without a word | every parameter of a kit device drawn or refused at its own netlist line unless it equals the drawn device's default (src/device/params.cpp; scripts/export_pcells.py holds the same table and refuses the same values; README, "Use", lists both); npn13G2 le and we refused off 0.9u and 0.07u (the kit's LVS extracts only that emitter) | covered: tests/unit/test_params.cpp (the two tables equal, each accepted parameter at its default, one off it, file and line), tests/cases/synth/npn_le.sp, npn_we.sp, mos_as.sp, mos_nf.sp, rppd_ps.sp, rsil_trise.sp, cmim_m.sp (tests/cli/test_bad_netlists.sh), the export's refusal in tests/cli/test_synth.sh |
| S2 | an off-grid length is refused late | a drawn w or l off the 5 nm grid, or an MOS finger w/ng off it, refused at its line before anything is drawn or a PCell variant looked up | covered: tests/cases/synth/rppd_off_grid.sp (l=1.024u), mos_off_grid.sp (l=0.132u), finger_off_grid.sp; tests/cases/synth_ok/on_grid.sp (l=1.025u, w=1.005u, l=0.135u) passes synth, `make synth-drc` and `make synth-lvs` |
| S3 | the paper's own form cannot be drawn | an npn13G2 collector or base on VCC routed to the rail (the routing row y 14.88 um inside it, docs/frame.md); an emitter on a rail and a collector or base on VEE refused by name | covered: tests/cases/synth_ok/clamp_vcc.sp (Fig. 3 as printed), follower_vcc.sp (Fig. 8), diode_vcc.sp pass the kit's DRC (`make synth-drc`) and the kit's KLayout LVS against their own netlists (`make synth-lvs`, scripts/synth_lvs.py, tests/cli/test_synth_lvs.sh); tests/cases/synth/npn_collector_vee.sp, npn_emitter_vcc.sp |
| T1 | two drivers of one bus cannot share a strip, and a handover overlaps | the bus bench (benches/bus.sp): each driver in a strip of its own, enabled through its own selbuf; at 4 ns driver 1 goes off and driver 2 on at the same instant with equal data. Without RE (schematic) or with RE = 333 Ohm (extraction) the two pairs overlapped and the pair's base-collector forward bias reached 0.421 V and 0.449 V (ff corners); trid_x1 carries RE = 420 Ohm between its pair's emitters and its tail, so the handover breaks before it makes: row bus_handover_vbc, 0.378 V at most (ff_wcs_cold), and the bus settles within 2 % in 101 to 451 ps (docs/cells/trid_x1.md, "Handover"; `signoff sim signoff/bexlay.toml bus bus_lib`, 2026-12-21) | covered: bus_handover_vbc and bus_lib_handover_vbc (0.345 V) hold at six corners; the bus lines' own swing is T3 |
| T2 | trid_x1 draws nothing from its own VCC pin | signoff's fixture for trid_x1 is its busload on the cell's own VCC source, so its power and leakage are counted there; the bus bench reads the bus's supply current at busload's VCC pin (604 uA with a driver on, 622 uA idle, 91 uA peak-to-peak over the handover at tt, `signoff sim signoff/bexlay.toml bus`, 2026-12-21; docs/cells/trid_x1.md) | covered for the fixture and the bench; trid_x1's Liberty carries no power yet (plan:liberty:tables) |
| T3 | trid_x1's clamp and a disabled pair take swing from the bus | rows bus_line1, bus_line2, bus_lib_line1, bus_lib_line2; pair at Nx = 2, RE 420 Ohm: 0.155 V to 0.158 V at ss_bcs_hot | open: three attempts recorded (signoff/pending) |
| B1 (review of steps 3 and 4) | a strip cell flipped about Y still joins, so a fault so planted is not caught | signoff's [[fault]] strip_flip (tests/faults/strip_flip.patch): the placement script places the bottom strip's bias cell flipped about X in its R0 row | covered: caught by signoff's routed check (docs/block.md, "Sign-off") |

## Fourth review

Findings measured on the landed project (the architecture's companion
document, "Found at the fourth review"). Runs: `signoff sim
signoff/bexlay.toml strip strip_lib bus bus_lib`, 2026-12-20, on
signoff's extraction of the layouts with selbuf's 1500 Ohm loads
(docs/strip.md).

| finding | what | covered by | state |
|---|---|---|---|
| V1 | the select pair crosses under the data high | selbuf's loads at 1500 Ohm, 4.5 x cmux2_x1's Rsh, so that the crossing (I x R_sel / 2 under VCC) tracks the data high (2 x I x Rsh): 17 mV to 33 mV under it at the six corners in the library-driven strip (docs/cells/selbuf.md, "Where S0 and S0_N cross"); rows strip_lib_vbc_forward (0.3484 V at most, ff_wcs_cold) and bus_lib_vbc_forward (0.3533 V), both against 0.40 V | covered: signoff spec in `make check` |
| V2 | the benches' inputs do not follow the corner | benches/strip_lib.sp and benches/bus_lib.sp take every input from a driver strip of cmux2_x1, so at the library's own levels (high 0.157 V to 0.255 V under VCC over the corners); their rows hold at six corners; the fixed-level benches stay as they were (benches/strip.sp, benches/bus.sp), every bus row met, strip_vbc_forward missed at the ff corners (0.5502 V at ff_wcs_cold) | covered; strip_vbc_forward open (bexlay:spec:strip_vbc_forward) |
| V3 | a fan-out counted in cells misses heavier cells | each cell's load on S0 and S0_N in fF from its extraction at six corners (scripts/select_load.py, lib/char/select_load.json: cmux2_x1 12.63 fF and 12.98 fF, trid_x1 5.04 fF and 8.69 fF); selbuf's limit is the load of the strip that strip_lib simulates, four cmux2_x1 with a bias cell and two ringends (53.42 fF and 54.81 fF); scripts/block/place.tcl refuses a strip past it; cmux2_x1's weight plus the bias cell's agrees with characterise.py's S0 pin capacitance within 0.2 % (docs/cells/selbuf.md, "Load limit") | covered: tests/cli/test_select_load.sh, tests/cli/test_block_place.sh (a strip 0.01 fF past the limit on S0 and on S0_N refused), strip_lib's rows at six corners |
| V4 | the fixed-level rows may never be met | strip_vbc_forward carries out_of_reach with three attempts (selbuf's load sweep, the emitter-resistor sweep, the chosen layout; docs/strip.md, "Attempts at the fixed-level rows") and stays in signoff/pending | open (bexlay:spec:strip_vbc_forward) |

## Second review of the plan

Cases found by reading the plan and the specification. Entered here where
they held for the plan.

| case | what | state |
|---|---|---|
| 1 | An idle tri-state bus floats to VCC and defeats the clamp of a deselected mux input: with every trid_x1 off, no current flows in the shared loads, so both lines sit at VCC, a level no Type II driver makes; a cmux2_x1 fed from it then splits its tail three ways and saturates. Rule for trid_x1 and the bus: an idle bus line sits at a Type II high (the suggested way: clamp collector to the bus loads' Rsh node, Rsh sized for the driver count); the bus bench drives an all-off bus into a deselected cmux2_x1. | fixed: trid_x1's clamp collector returns to YSH, busload's Rsh node; the bus bench drives an idle bus into cmux2_x1's deselected input A: both lines 0.162 V to 0.258 V under vdd over six corners (rows bus_idle_high, bus_idle_low) and the mux passes B with 0.189 V at least (bus_pass_b, bus_swing_b); the planted fault trid_clamp_vcc (clamp collector on VCC, and the port YSH, left with no device, dropped) fails bus_idle_high (signoff's faults check) |
| 2 | No cell holds the loads that trid_x1 needs: a routed bus of trid_x1 outputs has no path to VCC, and loads inside each driver halve with each driver added. Rule: a core cell `busload` holds one set of bus loads; each bus has exactly one; the two-driver bench and the routed block use it. | fixed: the core cell busload (docs/cells/busload.md) holds R1, R2 and RSH, sized for two drivers; the bus bench and the headroom bench each hold one busload for their two trid_x1 |
| 3 | Nothing drives S1/S1_N, so cmux4_x1 cannot be used in a strip: a second selbuf lands on the same abutted S0 tracks. Rule: a selbuf variant `selbuf_s1` drives S1/S1_N and goes in strips that hold cmux4_x1; one such strip is simulated through all four selections. | not built yet (plan:cell:selbuf_s1, plan:cell:cmux4_x1) |
| 4 | The corner said to bound the largest swing uses low-resistance loads. Simulated with the bias cell, a replica tail and an rppd load (benches/case_corners.sp, docs/corners_case.md): with the resistor-fed bias the resistor corner cancels to first order, and the extremes are 502.4 mV at ff MOS with wcs resistors and 302.6 mV at ss MOS with bcs resistors, 125 C, against 495.0 mV (ff_cold) and 312.6 mV (ss_hot). The gap is 1.5 % and 3.2 %, not the 22 % of a load-independent reference. | fixed: corners ff_wcs_cold and ss_bcs_hot in signoff/bexlay.toml |
