# cmux2_x1: clamp-controlled 2:1 CML mux (stub)

Y = S0 ? B : A. The mux of *Design Techniques for Low-Voltage High-Speed
Digital Bipolar Circuits*, Fig. 3: two differential pairs on one set of
loads, each pair switched off by a clamp transistor on its tail, so that
every path from VCC to VEE crosses one base-emitter junction (Section II).
This page is a stub: the cell has a schematic, a Verilog model and a
function-only Liberty view, and no layout yet. Every figure below is from
the schematic netlist (build/xschem/cmux2_x1.spice), and names its run.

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

Every npn13G2 has its substrate on VEE; rppd bodies are on VEE. S0 high
clamps T1 (pair A off), so pair B drives the loads: Y = B. S0_N high clamps
T2: Y = A. The clamp collectors return to NCM, not VCC, so both tails pass
RSH at all times (600 uA at tt) and the supply current that the clamps
switch stays behind RSH: the quieter return of the architecture, section 7,
"What the noise figure depends on".

Views: cells/cmux2_x1.sp (synthesis input), xschem/cmux2_x1.sch and .sym
(drawn apart; its netlist is the LVS reference), verilog/cmux2_x1.v, the
[[cell]] entry signoff/cmux2_x1.cell.toml.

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
cells bias and ringend by name, cmux2_x1 from signoff/cmux2_x1.cell.toml),
its Liberty (scripts/function_lib.py --no-layout cmux2_x1), and runs

    signoff run build/schematic_logic/bexlay_schematic.toml --only logic -j 2 -v --out build/schematic_logic/signoff

Levels (signoff/cmux2_x1.cell.toml): inputs at the plan above; S1 at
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
24 items passed`: the planted fault plan:fault:swap_select will be caught
once it can be planted in a layout.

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
HBTs. Runs, one corner each:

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

## Not measured yet

- Anything of a layout: DRC, LVS against xschem/cmux2_x1.sch, extraction,
  area, pin capacitance (the scratch Liberty leaves them out).
- The headroom rows in the real run: until cmux2_x1 is a cell of
  signoff/bexlay.toml, signoff supplies no netlist for it there, and the
  bench stops on the unknown subcircuit (signoff/pending).
- Transients: overshoot of the base-collector forward bias (the study adds
  about 36 mV at ff_cold), delay, maximum rate, supply-current
  peak-to-peak (the quiet bench), and the noise rows.
- Loaded outputs: the levels above are those of an unloaded cell driven at
  the plan, not of a strip with selbuf's real S0/S0_N.
- Mismatch (samples).
