# cmux2_x1: clamp-controlled 2:1 CML mux

Y = S0 ? B : A. The mux of *Design Techniques for Low-Voltage High-Speed
Digital Bipolar Circuits*, Fig. 3: two differential pairs on one set of
loads, each pair switched off by a clamp transistor on its tail, so that
every path from VCC to VEE crosses one base-emitter junction (Section II).
The cell has a synthesised layout, a hand-drawn schematic (the LVS
reference), a Verilog model with specify delays and a Liberty view with
measured tables. Each figure
below names its run; those of section "Logic on the schematic" come from
the schematic netlist before the layout existed, the others from the
layout and signoff's extraction.

## Circuit

| device | connection | size |
|---|---|---|
| Q1, Q2 | pair A: bases A, A_N; collectors Y_N, Y; emitters T1 | npn13G2 Nx = 1 (le = 0.9 um, we = 0.07 um) |
| Q3, Q4 | pair B: bases B, B_N; collectors Y_N, Y; emitters T2 | npn13G2 Nx = 1 |
| Q5 | clamp of T1: base S0, collector NCM | npn13G2 Nx = 1 |
| Q6 | clamp of T2: base S0_N, collector NCM | npn13G2 Nx = 1 |
| R1, R2 | loads, NCM to Y_N and to Y | rppd w = 0.5 um, l = 1.365 um, b = 0 (833 Ohm) |
| RSH | VCC to NCM | rppd w = 1.0 um, l = 1.025 um, b = 0 (333 Ohm) |
| M1, M2 | tails of T1 and T2, gate BIAS | sg13_lv_nmos w = 16 um, l = 1 um, ng = 8 (the bias cell's M1, k = 1) |
| C1 | NCM (top plate) to VEE (bottom plate) | cap_cmim w = 20 um, l = 12 um (362.6 fF at cap_typ: 1.5 fF/um2 and 40 aF/um of edge) |

Every npn13G2 has its substrate on VEE; rppd bodies are on VEE. S0 high
clamps T1 (pair A off), so pair B drives the loads: Y = B. S0_N high clamps
T2: Y = A. The clamp collectors return to NCM, not VCC, so both tails pass
RSH at all times (600 uA at tt) and the supply current that the clamps
switch stays behind RSH: the quieter return of the architecture, section 7,
"What the noise figure depends on".

Views: cells/cmux2_x1.sp (synthesis input), xschem/cmux2_x1.sch and .sym
(drawn apart; its netlist is the LVS reference), verilog/cmux2_x1.v,
lef/cmux2_x1.lef, lib/bexlay_<corner>.lib (tables from
lib/char/cmux2_x1.json, docs/liberty.md "Measured tables"), its [[cell]]
entry in signoff/bexlay.toml.

## Decisions fixed before the quiet bench

Architecture section 7, "What the noise figure depends on", gives the
planning runs (schematic, tt): with the paper's clamp collectors on VCC the
supply-current ratio to the kit's mux is 0.13 held and 0.54 with the select
as a clock; with both clamp collectors on the loads' common node it is
0.125 and 0.27; adding about 100 fF from that node to VEE gives 0.037 and
0.061.

- **Clamp collectors on NCM**, the loads' common node: the clamp that turns
  on charges its tail through Rsh, so its charge no longer bypasses the
  only filter. Rsh then carries both tails and is halved (333 Ohm).
- **No capacitor on NCM at first.** NCM sits at a Type II high, VCC -
  0.254 V at ff_cold, that is 1.506 V above VEE at 1.76 V. The capacitor
  that fits the frame's MOS row without taking Metal5 and TopMetal1 from
  the block router is an lv MOS gate, and the project holds lv gates to
  1.5 V (the lv rating, docs/headroom.md section 2): 6 mV over at ff_cold.
  A gate to VCC instead passes its current through the measured pin
  (architecture section 7). The quiet bench then decided (docs/quiet.md,
  "Attempts"): without a capacitor the clock-mode ratio was 0.72 at tt.

## C1, the capacitor on NCM

A cap_cmim of 20 um x 12 um, about 360 fF, from NCM to VEE, drawn over the
cell: its bottom plate (Metal5) on VEE, its top plate (TopMetal1) on NCM.
Why a cap_cmim and not a gate: an lv gate does not stand NCM's 1.506 V at
ff_cold; an hv gate (sg13_hv_nmos) does, at about a third of the lv
density, but the MOS row has no room for the 300 fF that the quiet bench
asks for (a throwaway run of the bench with an ideal capacitor added to
the extraction gave a clock-mode ratio of 0.160 with 100 fF and 0.060
with 300 fF at tt, docs/quiet.md), where the cmim's 240 um2 of plate fits
over the cell without widening it. The price: Metal5 and TopMetal1 over
21.2 um x 13.2 um of the cell, and Metal4 at the two via stacks, are no
longer the block router's (the LEF's OBS; docs/frame.md, "reserved"). The
bottom plate on VEE also shields the select tracks under it from the top
plate.

## Layout

`bexlay synth cells/cmux2_x1.sp` (src/synth/synth.cpp, the frame `tall`,
docs/frame.md): 35.52 um x 15.12 um (74 sites), area 537.06 um2 (signoff
lvs figure cmux2_x1.area_um2, this issue's `make check`); the kit's
sg13g2_mux2_1 is 18.144 um2, so cmux2_x1 takes 29.6 times its area. The
frame's rows set that: six npn13G2 with their rings side by side take
35.30 um of width (6.30 + 5 x 5.80), and the frame's height is fixed for
every strip cell.

- HBT row: Q5 Q1 Q2 Q4 Q3 Q6, left to right, in the netlist's order, PCell
  origins at x = 3.15 + k x 5.80 um, y = 7.13 um; neighbours share a ring
  side. The ptap1 ring: Cont and Metal1 (0.50 um) over each vertical ring
  side, the frame's two ring rows as its horizontal sides, the last side
  run to the cell's right side. `bexlay ring` (docs/ring.md): 6 HBTs, each
  closed, width >= 0.500 um, 10 contacts on each side, on VEE.
- MOS row: each tail under its three emitters (XM1 under Q5 Q1 Q2, XM2
  under Q4 Q3 Q6; 11.34 um of Activ each), the synthesiser's rule since
  selbuf (src/place/place.cpp); N+ Activ tops at y 2.80 um.
- C1 (src/synth/synth.cpp, draw_cmim): the kit's cmim PCell with its
  bottom plate from y 0.96 um to 14.16 um, centred with its pad; a Metal5
  strap and a stack Via4, Via3, Via2, Via1 down onto the VEE rail at the
  plate's left foot (its pads start at the cell's bottom edge, so that a
  row flipped about X joins them), and a TopMetal1 bar from the top plate
  to a pad 0.60 um from the MIM, a TopVia1 onto a Metal5 island and a stack
  down to a Metal2 pad, which the router joins to NCM. The kit's DRC is
  clean on the cell and on tests/cases/synth_ok/cmim_l12.sp (make
  synth-drc); signoff's lvs matches C1 as cap_cmim w = 20 um, l = 12 um.
- Load row: R1, R2 and RSH spread over the width, their terminals on the
  routing grid's row at y 12.96 um; EXTBlock from y 12.26 um.
- Routing: the grid router (src/route/maze.cpp) on Metal1 and Metal2, and
  Metal3 along x between the tracks; the clamp bases reach S0 and S0_N by
  Via2, the tails' gates BIAS; pins A, A_N, B, B_N, Y, Y_N are Metal2 runs
  of 1.16 um inside the frame's pin span.
- `make bench-synth`: synth cmux2_x1 0.102 s (budget 10 s), this session,
  8 cores.

signoff (this issue's `make check`, signoff 1.6c): drc, lvs, pex, lef,
abutment (every pair of bias, ringend and cmux2_x1 in both flips),
original, logic (26 of 26 items, all six corners, on the extraction),
liberty (92 of 92), arcs (681 of 681: each table at a grid point against
ngspice, pin capacitance, leakage, energy) and rebuilt pass for cmux2_x1.

## Timing

Measured by scripts/characterise.py on signoff's extraction (docs/liberty.md,
"Measured tables", the run that made lib/char/cmux2_x1.json): at tt, 50 ps
input slew, 10 fF on each output, A -> Y 11.3 ps rising and 15.6 ps
falling, S0 -> Y 15.8 / 19.6 ps, Y's transitions 42.7 / 21.1 ps; input
capacitance 7.19 fF (A) and 14.58 fF (S0); standing power 976.9 uW (the
tables re-made on 2026-12-20 with C1; before C1: 9.5 / 16.6 ps, 14.5 /
20.0 ps, 44.2 / 20.4 ps, 6.92 fF and 11.97 fF). A rising output
is the slower: it rises through the 833 Ohm load and falls through the
switched tail current.

A finding for the next issue: at ss_cold a balanced pair pulls its tail
node down far enough that the tail NMOS leaves saturation (T1 from 0.359 V
to 0.256 V in the run of docs/liberty.md, the cell's VCC current from
448 uA to 384 uA, the outputs' common mode up by 55 mV), so the rising
output crosses 50 % up to 2.2 ps before its input. That swing of the
supply current during a transition is what the quiet bench measures. In
the tables re-made with C1 and the tails under their emitters the least
delay is +0.3 ps; the tail node's excursion itself was not re-measured.

## Faults that guard it

signoff's faults check plants each patch in a copy (`make check`, 4 of 4
caught in 137 s):

| fault | patch | caught by |
|---|---|---|
| swap_select | S0 and S0_N swapped on XQ5 and XQ6, in cells/cmux2_x1.sp and xschem/cmux2_x1.sch | logic:cmux2_x1/tt/liberty/Y: 15 of 31 steps differ |
| npn_nx | XQ1 Nx = 2 in cells/cmux2_x1.sp only | lvs:cmux2_x1: XQ1 emitters 1 in the schematic, 2 in the layout |
| ring_gap | the first ring side's Metal1 and Cont stop 1.20 um below the upper ring row (src/synth/synth.cpp) | the ring check (make ring) exits 2 and prints OPEN |

## Ports

| port | direction | level |
|---|---|---|
| VCC, VEE | supply | VCC - VEE = 1.60 V, corners 1.44 V and 1.76 V |
| BIAS | input | the strip's BIAS track, from the bias cell |
| S0, S0_N | input | Type I: high VCC, low VCC - 0.40 V |
| S1, S1_N | input | pass through unused (the second select track) |
| A, A_N, B, B_N | input | Type II: high VCC - 0.20 V, low VCC - 0.45 V |
| Y, Y_N | output | Type II, as the inputs |

## Sizes and why

From the headroom study (*Headroom study: supply, levels, swing, Rsh and
tail current*), section 1 "The result" and section 4 "Sizing":

- RL = 0.25 V / 300 uA = 833 Ohm: the Type II swing of 0.25 V. The study
  chose 0.25 V, not the paper's 0.4 V, because a pair's base-collector
  forward bias equals the swing (section 3 "The level plan") and at
  ff_cold the swing grows by 23 %.
- RSH = 0.20 V / 600 uA = 333 Ohm: the Type II high at VCC - 0.20 V with
  both tails through it. w = 1.0 um, since 0.5 um would need 0.38 um of
  length, under the kit's least SalBlock length (Rppd.e, 0.50 um).
- Tails: k = 1 copies of the bias cell's M1, 300 uA at tt.
- Nx = 1: the device of the study's VBE and breakdown figures.

## Logic on the schematic

signoff's logic needs a layout in a configuration of kind cells (it
simulates the extraction). A configuration of kind models simulates the
schematic, so `make schematic-logic` writes one in build/
(scripts/schematic_config.py: the corners of signoff/bexlay.toml, the
cells bias and ringend by name, cmux2_x1 from its [[cell]] entry, then
held apart in a file of its own),
its Liberty (scripts/function_lib.py --no-layout cmux2_x1), and runs

    signoff run build/schematic_logic/bexlay_schematic.toml --only logic -j 2 -v --out build/schematic_logic/signoff

Levels (its [[cell]] entry, now in signoff/bexlay.toml): inputs at the plan above; S1 at
VCC, S1_N at VCC - 0.40 V; BIAS from the bias cell as a fixture, so the
tail current follows the bias cell over corner and supply; Y and Y_N
judged 0 at VCC - 0.33 V or lower and 1 at VCC - 0.27 V or higher, a
window that the study's levels at all six corners straddle (highest 0
VCC - 0.343 V at ss_bcs_hot, lowest 1 VCC - 0.253 V at ff_cold; section 6,
DC).

Run on branch views, signoff 1.6c, 2 cores: `PASS logic 24 of 24 items
passed` in 4 s: Y and Y_N against Liberty's function and against the
Verilog model, 31 steps each, at tt, ss_hot, ss_cold, ff_cold,
ff_wcs_cold and ss_bcs_hot (the slow corners run hbt = "wcs"). The
verdict line is `SIGNOFF PARTIAL` (only logic ran). The same run on a
copy of the schematic netlist with S0 and S0_N swapped on Q5 and Q6
(build/schematic_logic_swap, by hand, not kept) gave `FAIL logic 0 of
24 items passed`. On the layout, the planted fault swap_select is caught
(section "Faults that guard it").

Output levels of the schematic driven at the plan (the first cmux2_x1 of
the headroom bench's strip A, below; Y_N high and Y low, unloaded but for
the second cmux2_x1's bases):

| corner | VCC | 1 level | 0 level | swing |
|---|---|---|---|---|
| tt | 1.60 V | VCC - 0.204 V | VCC - 0.453 V | 0.249 V |
| ss_hot | 1.44 V | VCC - 0.162 V | VCC - 0.355 V | 0.194 V |
| ss_cold | 1.44 V | VCC - 0.162 V | VCC - 0.359 V | 0.197 V |
| ff_cold | 1.76 V | VCC - 0.254 V | VCC - 0.564 V | 0.310 V |
| ff_wcs_cold | 1.76 V | VCC - 0.253 V | VCC - 0.563 V | 0.310 V |
| ss_bcs_hot | 1.44 V | VCC - 0.159 V | VCC - 0.349 V | 0.190 V |

The swing shrinks to 0.19 V at the ss corners with the tail current. The
logic window holds with 19 mV (0 at ss_bcs_hot) and 16 mV (1 at ff_cold)
to spare.

## Headroom

benches/headroom.sp holds two cmux2_x1 in each strip (strip A selects B,
strip B selects A): the first driven by ideal sources at the plan, the
second by the first's outputs. scripts/headroom_post.py counts all 24
HBTs.

On the layout (signoff's bench headroom on its extraction, this issue's
`make check`): vbc_forward 0.364 V at ff_cold (limit 0.40 V; six corners
from 0.191 V to 0.364 V), vce_breakdown 0.919 V at ss_cold (limit 1.4 V;
0.774 V to 0.919 V). Both rows are met; they match the schematic runs
below to the millivolt.

On the schematics, before the layout, one corner a run:

    signoff sim build/schematic_logic/bexlay_schematic.toml headroom --corner C --schematic -j 1 --out build/headroom_sim/C

| corner | vbc_fwd_max | device | vce_max | device |
|---|---|---|---|---|
| tt | 0.253 V | xcmuxa1.xq4 (and xcmuxb1.xq1) | 0.827 V | xcmuxa2.xq6 (and xcmuxb2.xq5) |
| ss_hot | 0.196 V | xcmuxb2.xq1 (and xcmuxa2.xq3) | 0.774 V | xcmuxa1.xq6 |
| ss_cold | 0.200 V | xcmuxa2.xq3 | 0.919 V | xcmuxb1.xq5 |
| ff_cold | 0.364 V | xcmuxb1.xq1 (and xcmuxa1.xq4) | 0.885 V | xcmuxb2.xq5 |
| ff_wcs_cold | 0.363 V | xcmuxa1.xq4 | 0.881 V | xcmuxa2.xq6 |
| ss_bcs_hot | 0.191 V | xcmuxb2.xq1 | 0.783 V | xcmuxb1.xq5 |

Limits: vbc_forward 0.40 V, vce_breakdown 1.4 V (the locked specification).
At tt and the ff corners the worst base-collector junction is a data
transistor of the ideally driven mux, whose base sits at VCC - 0.20 V while
its collector is at the cell's own low: VBC = (high depth + swing) - 0.20 V,
0.254 + 0.310 - 0.20 = 0.364 V at ff_cold. A real driver's high is
VCC - 0.254 V there, and the mux driven by a mux sees 0.305 V
(xcmuxa2.xq3), the swing itself. At the ss corners the ideal high lies
above a real one, so the second mux sets the figure. The largest VCE is an
off clamp (collector at NCM, emitter on the active tail); 0.919 V at
ss_cold, where the tail node sits lowest.

## A select edge with equal data

Found with trid_x1's handover (docs/cells/trid_x1.md, "Handover"): near
the crossing of S0 and S0_N both clamps sit in their linear range, and if
the crossing lies under the data's high both pairs conduct for tens of ps.
With complementary data on A and B this is harmless (each pair pulls the
other line); with equal data both tails pass one load, and the line dips.
The strip benches drive that case (B = A = 1 across select edges at 10 ns
and 12 ns; docs/strip.md).

The cure is in selbuf: its loads of 1500 Ohm put the crossing 17 mV to
33 mV under the data high that the library makes at every corner
(docs/cells/selbuf.md, "Where S0 and S0_N cross"). With its inputs from
library cells, and four cmux2_x1 on one selbuf, the strip's largest
V(A) - V(Y_N) from 9.5 ns (equal_vbc_max) and every HBT's largest forward
bias (row strip_lib_vbc_forward), `signoff sim signoff/bexlay.toml
strip_lib strip`, 2026-12-20, on signoff's extraction:

| corner | tt | ss_hot | ss_cold | ff_cold | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|---|
| equal_vbc_max, library-driven | 0.279 V | 0.225 V | 0.223 V | 0.322 V | 0.335 V | 0.215 V |
| vbc_fwd_max, library-driven | 0.289 V | 0.231 V | 0.231 V | 0.335 V | 0.348 V | 0.220 V |
| equal_vbc_max, inputs at the tt levels | 0.300 V | 0.152 V | 0.159 V | 0.543 V | 0.550 V | 0.143 V |

The limit is 0.40 V. With its inputs held at the tt levels at every corner
the strip still misses at the ff corners (row strip_vbc_forward, open in
signoff/pending): there the input's high lies 54 mV over any high the
library makes, and the crossing 76 mV and 80 mV under it. With selbuf's
1667 Ohm loads that case reached 0.588 V.

trid_x1 carries a resistor between its pair's emitters and its tail for
the same fault. The same change was tried on cmux2_x1 and not kept: RE1
and RE2 of 667 Ohm (rppd w = 0.5 um, l = 1.04 um) between each pair's
emitters and its tail, the layout synthesised at the same size (35.52 um),
then `signoff sim signoff/bexlay.toml strip bus` on its extraction with
selbuf's 1667 Ohm loads and inputs at the tt levels, 2026-12-20:

| figure | without RE | with RE1, RE2 = 667 Ohm |
|---|---|---|
| strip_vbc_forward, largest of six corners | 0.588 V (ff_wcs_cold) | 0.344 V (ff_cold) |
| strip_swing, least of six corners | 0.187 V (ss_bcs_hot) | 0.137 V (ss_bcs_hot), under 0.17 V; 3 corners under |
| bus_pass_b, least | 0.189 V | 0.138 V |

RE cures the overlap but, at the ss corners, brings the selected pair's
clamp close to its pair: selbuf's Type I low lies only about 0.37 V under
VCC there, the pair's high base 0.20 V under VCC, and I x RE (about
0.17 V at ss_bcs_hot) takes nearly all of the 0.17 V between them, so the
clamp takes a share of the tail and the swing falls.

## Not measured yet

- Transients of the headroom rows: the base-collector forward bias above
  is the operating point; the study adds about 36 mV of overshoot at
  ff_cold (docs/headroom.md).
- Maximum rate.
- Supply-current peak-to-peak (the quiet bench) and the noise rows: the
  next issue.
- Loaded outputs in a strip with selbuf's real S0/S0_N.
- Mismatch (samples).
