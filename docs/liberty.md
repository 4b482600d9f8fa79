# The Liberty views

lib/bexlay_CORNER.lib holds one Liberty file for each `[[corner]]` of
signoff/bexlay.toml. scripts/function_lib.py writes them into build/lib
(`make`); `make views` copies them onto lib/, and signoff's `[[rebuilt]]`
compares the two. An output's function comes from its cell's Verilog
model. cmux2_x1 has measured timing, power, leakage and input capacitance
from its data file lib/char/cmux2_x1.json (section "Measured tables"
below); bias and ringend have none (no data file). The inputs outside a
legal pair (cmux2_x1's BIAS, S1 and S1_N, and every input of bias and
ringend) carry the wiring capacitance of the extraction.

## What each file holds, and from where

| item | source |
|---|---|
| pins, in port order | the ports of `.subckt CELL` in cells/CELL.sp, `+` lines included |
| direction of each pin | every `*.PININFO` line inside that subcircuit (up to its `.ends`) |
| area | `SIZE` of build/lef/CELL.lef |
| capacitance of each input and inout pin | the sum of the capacitors with one end on the pin's net in `.subckt CELL` of build/extracted/CELL.spice (`signoff extract`, run by `make`) |
| timing, internal power, leakage, the capacitance of the inputs of its legal pairs, max_capacitance | lib/char/CELL.json where it exists (section "Measured tables") |
| function of each output | `assign OUT = EXPR;` in module CELL of the Verilog model that the configuration names (`verilog = "verilog/{cell}.v"`), written in Liberty's operators: `~` as `!`, `c ? a : b` as `(c & a) \| (!c & b)`; cmux2_x1's Y is `(S0 & B) \| (!S0 & A)`, Y_N `!((S0 & B) \| (!S0 & A))`. An output with no assign (bias's analog BIAS) has none |
| three_state of an output, and its capacitance | `assign OUT = EN ? VALUE : 1'bz;` gives OUT the function VALUE and the three_state `!EN` (the state in which OUT is high-impedance); `EN ? 1'bz : VALUE` gives `EN`; 1'bz anywhere else is refused. trid_x1's Y is `A` with three_state `!S0`, Y_N `!A` with `!S0`. A three-state output carries the capacitance of the extraction's wiring alone, without its driver's junctions, and so fails the requirement of a three-state pin's capacitance measured with the driver off (signoff/pending, plan:liberty:three_state_pins) |

Net names compare case-blind, as in SPICE (ngspice folds case): a pin `S0`
takes the capacitors on `s0`. The generator stops with a message naming the
file (exit 1, no Liberty written) on a missing file or subcircuit, a port
without a direction, a `*.PININFO` name that is no port, a pin given two
directions, a port given twice, a capacitor line it does not understand, a
capacitor that is nan, inf or negative, an input pin with no capacitance
or a total of 0, and a Verilog model that does not match: no module CELL,
ports or directions other than the netlist's, a statement or expression it
does not read (only input names, `~ ! & | ^ ( )` and `?:`), an assign to
no output or to one output twice. A capacitor of 0 is read and adds nothing: Magic writes
couplings below its print resolution as 0 (its `cap` of 0.92 aF between
S1_N and VCC in ringend comes out as `C4 ... 0` in its own netlist), so a
zero is a figure, not a fault. Tests: tests/cli/test_function_lib.sh.

`--no-layout CELL` leaves out the area and pin capacitance of a cell with
no layout yet, and the header names it. Only the scratch Liberty of
`make schematic-logic` (build/schematic_logic/lib, cmux2_x1 before its
layout; docs/cells/cmux2_x1.md) uses it; lib/ never does. cmux2_x1 joins
lib/ with its layout, when it joins `[library] cells`: then its area comes
from its LEF and its pin capacitance from its extraction, as for the other
cells. A `--no-layout` cell's data file is not read (there is no
extraction to check its hash against).

## Pin capacitance and the corners

All six corner files carry the same, typical, pin capacitance. What was
looked at (this branch, signoff as installed):

- `signoff extract --help`: its options are `-D`, `-j`, `--out` and `--to`;
  there is no corner. `signoff help settings` lists `corner[].cap` but no
  key that selects an extraction per corner; `cell[].extracted` names one
  netlist per cell.
- `signoff extract signoff/bexlay.toml bias ringend` writes
  build/extracted/ringend.spice from one Magic run, whose script
  (build/signoff/bexlay.extract.bias/cells/ringend/extract.tcl) loads the
  kit's magicrc and sets no extraction style; its .ext file says
  `style ngspice()`, the kit's nominal capacitances.
- A corner's `cap` (bcs, typ, wcs) reaches signoff's simulations only, as
  the section of the kit's cornerCAP.lib model file that it loads: it sizes
  capacitor devices, not the extracted wiring.

So signoff cannot extract at a corner's parasitics. The header of each file
says which extraction it carries; in ss_hot, ss_cold and ss_bcs_hot (cap
wcs) and ff_cold and ff_wcs_cold (cap bcs) it says that the corner's cap
setting is not applied to the pin capacitance. The kit's Magic tech file does hold corner styles,
variants (hrhc),(lrhc) "maximum corner capacitances" and (hrlc),(lrlc)
"minimum corner capacitances" (Metal3 sidewall 41.742 and 32.701 aF/um
against 37.679). With them the hand band of ringend's S0 below moves from
144.97 .. 161.28 aF to 160.74 .. 179.56 aF and 128.07 .. 141.17 aF
(`python3 scripts/hand_pincap.py --print-only --variant hrhc`, `lrlc`):
the corner files' pin capacitance may be about 12 % off at the capacitance
corners. Extracting per corner is left open; it needs signoff to run Magic
in the corner's style.

Each cell is extracted alone, so a track that runs to the cell's side ends
there, open, with its end fringe to the substrate (18.81 aF of ringend's S0,
below). In a strip the tracks of abutting cells join and those ends vanish:
the sum of a strip's Liberty pin capacitances counts them once per cell side.

## Hand calculation of one pin capacitance

scripts/hand_pincap.py works out a band for ringend's pin S0 from the kit's
Magic coefficients and the cell's LEF, and checks the built Liberty figure
against it. `make cli` (and so `make check`) runs

    python3 scripts/hand_pincap.py --lef build/lef/ringend.lef --lib build/lib/bexlay_tt.lib

after the cells are built; tests/cli/test_hand_pincap.sh tests the script.
The numbers below are from that command on this branch after `make JOBS=2`
(kit in /opt/pdk, Magic 8.3.629 run by signoff extract).

**Geometry** (build/lef/ringend.lef, the same as lef/ringend.lef): ringend
is 0.96 um wide. S0 is a Metal3 track 0.30 um wide (W) across the whole
width (L = 0.96 um), y 5.13 to 5.43 um. Its Metal3 neighbours are S0_N,
0.66 um above (s), and BIAS, 2.10 um below. Under it all is VEE: the
Metal1 strap of the guard ring's vertical side (x 0.29 to 0.69 um), the
Metal1 ring rows (y 4.05 to 4.45 and 10.26 to 10.66 um), the ring's Activ
and the substrate. The cell has no Metal2.

**Coefficients** (the kit's libs.tech/magic/ihp-sg13g2-extract.tech, style
`ngspice`, variant `()`, `units microns`; aF/um and aF/um2):

| keyword | layers | value |
|---|---|---|
| sidehalo | | 8 um |
| defaultsidewall | allm3 metal3 | 37.679, offset -0.045 um |
| defaultareacap | allm3 metal3 (to substrate) | 11.994 |
| defaultperimeter | allm3 metal3 (to substrate) | 31.352 |
| defaultoverlap | allm3 metal3 allm1 metal1 | 23.122 |
| defaultsideoverlap | allm3 metal3 allm1 metal1 | 37.009 |
| defaultsideoverlap | allm1 metal1 allm3 metal3 | 17.349 |

**Model** (Magic 8.3's extract module: sidewall coupling, overlap, and the
fringe halo of extSideOverlapHalo with FRINGE_MULT = 0.02):

- sidewall coupling between facing edges up to sidehalo apart:
  C = c_sw L / (s + offset);
- area: C = c_area W L to the layer below;
- fringe of an edge: c_fringe L in all, spread out from the edge as
  F(d) = (2/pi) atan(m d), m = 0.02 c_area per um (0.4624 /um for Metal1,
  0.2399 /um for the substrate); it stops at the nearest Metal3 neighbour,
  so an edge facing a gap s gives c_fringe L F(s).

**Band.** Every layer under S0 is VEE, and of them the substrate has the
smallest coefficients and Metal1 the largest. The low end puts S0 over bare
substrate; the high end puts it over a Metal1 plate and adds the fringe of
every Metal1 edge up onto S0 (not cut at neighbours, so again an upper
figure). Magic keeps the sidewall offset in whole 0.01 um steps cut toward
zero, as its figures show (-0.040 um for -0.045): the low end takes the cut
offset, the high end the written one. The track's two ends face nothing
and count in full, with the substrate's perimeter coefficient (low) or
Metal1's fringe coefficient (high).

| term | formula | low aF | high aF |
|---|---|---|---|
| S0-S0_N sidewall | 37.679 x 0.96 / (0.66 - 0.040 .. 0.045) | 58.34 | 58.82 |
| S0-S1 sidewall | 37.679 x 0.96 / (0.66 - 0.040 .. 0.045) | 58.34 | 58.82 |
| fringe into the 0.66 um gap to S0_N | 31.352 x 0.96 x F(0.66) .. 37.009 x 0.96 x F(0.66) | 3.01 | 6.70 |
| fringe into the 0.66 um gap to S1 | the same | 3.01 | 6.70 |
| area | 11.994 .. 23.122 x 0.30 x 0.96 | 3.45 | 6.66 |
| the two ends | 31.352 .. 37.009 x 2 x 0.30 | 18.81 | 22.21 |
| Metal1 edges up onto S0 | 17.349 x L x (F(far) - F(near)), each edge | 0 | 1.38 |
| **S0 in all** | | **144.97** | **161.28** |

These are the figures since the select tracks were reordered (S1, S0,
S0_N, S1_N from y 5.28 um; docs/frame.md, "Select track order"): S0 now
has S1 0.96 um below, where BIAS lay 2.40 um away before, so its band moved
from 110.12 .. 130.97 aF to 144.97 .. 161.28 aF (`python3
scripts/hand_pincap.py --print-only`, 2026-12-20). The band is 153.1 aF
+- 5.3 %. A factor of 2 either way (about 76 or 304 aF) lies far outside
it; so would a missed coupling to S0_N or to S1 (-58 aF). The script's
tests put 144 and 162 aF just outside, 145 and 161 aF just inside.

**Built figure.** build/extracted/ringend.spice gives S0 58.34 aF to S0_N,
58.34 aF to S1 and 35.09 aF to VEE (substrate included): 151.77 aF, and
build/lib/bexlay_tt.lib writes 0.000152 pF. The command above prints
`PASS ... 152.00 aF, inside the band 144.97 .. 161.28 aF` (run by hand on
2026-12-20; `make check` runs it). Magic's two couplings equal the
sidewall formula with the offset cut to -0.040 um to 0.01 aF; its
35.09 aF to VEE lies inside the 28.28 .. 43.65 aF that the band gives to
S0-VEE, with the two ends' 18.81 aF in it. (Before the reorder: 58.34 aF
to S0_N, 17.56 aF to BIAS, 44.76 aF to VEE, 121.00 aF.)

## Measured tables

cmux2_x1's timing, internal power, leakage and the capacitance of its six
signal inputs (A, A_N, B, B_N, S0, S0_N) are measured in ngspice on
signoff's own extraction by scripts/characterise.py, which writes one data
file, lib/char/cmux2_x1.json (committed). scripts/function_lib.py reads it
into every corner file. Re-make it with

    make characterise CHAR_JOBS=3     # python3 scripts/characterise.py --config signoff/bexlay.toml --cell cmux2_x1 --out lib/char/cmux2_x1.json -j 3

whenever build/extracted/cmux2_x1.spice or build/extracted/bias.spice
change, or the [[cell]]'s levels, bias, fixture or legal key, the corners
or the kit's models. The file's header says so; it holds the sha256 of each
netlist's device and parasitic lines (every card but comments, white space
folded), and function_lib.py stops ("... was measured on another netlist
of cmux2_x1 ...: run make characterise") when either no longer matches.
`make characterise` is not part of `make check` (2 min 30 s on 3 cores);
signoff's arcs, which is, simulates a grid point of every table again.

### The bench

It is the one signoff's arcs check builds (its decks in
build/signoff/bexlay/models/cmux2_x1/CORNER/arcs*.sp), so that the tables
are measured as they are judged:

- the kit's corner sections as signoff loads them: cornerMOSlv and
  cornerMOShv `mos_<process>`, cornerRES `res_<res>`, cornerCAP
  `cap_<cap>`, cornerHBT `hbt_<hbt>`, cornerDIO `dio_<process>` (tt for
  tt), sg13g2_bondpad.lib; `.temp` and `.param vdd` of the corner;
- build/extracted/cmux2_x1.spice and, for the fixture, bias.spice (the
  files signoff copies into build/signoff/bexlay/netlists; the same bytes);
- VCC at vdd, VEE at 0, S1 at vdd, S1_N at vdd - 0.40 V (the [[cell]]'s
  bias; BIAS is open, driven by the fixture); each input at its `levels`
  (A, B: vdd - 0.45 to vdd - 0.20 V; S0: vdd - 0.40 V to vdd); a pair moves
  together, its two pins ramping in opposite directions over the same time;
- a straight ramp (signoff's default driver waveform; the library names
  none): an edge of slew S (20 to 80 %) lasts S / 0.6 from level to level;
- the same load from each output, Y and Y_N, to ground, as signoff loads
  both outputs of a trial alike;
- each trial starts at the operating point of its vector, moves one pair
  50 ps in and runs 2 ns past the end of the ramp (signoff gives a cell
  2 ns to settle after each vector); `.option noinit klu method=gear
  reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9`, time step at most
  5 ps. signoff's own decks step at most about 108 ps; on the first trial
  looked at (tt, A rise, 50 ps, 10 fF) a 108 ps, 20 ps or 2 ps limit moved
  the delay by under 0.04 ps;
- ngspice 45, one session per worker and corner, each in its own folder
  build/char/cmux2_x1/CORNER/wK with the kit's .spiceinit beside its deck,
  PDK=ihp-sg13g2, `set num_threads=1`, seed 1.

The fixture. signoff's arcs counts the power of every source of a port as
the cell's (leakage: "all sources in ngspice"; energy: "from the
supplies"). With the bias cell on the cell's own VCC source, cmux2_x1's
leakage by that definition was 1.459 mW at tt, the cell's 0.977 mW plus
the bias cell's 301 uA (a factor of 1.49, past arcs' 1.35). A strip has one
bias cell for many cells, and the bias cell's power is its own, so the
fixture in signoff/bexlay.toml now gives the bias cell a VCC source of its
own at the same vdd (`Xbias VCC_FIXTURE VEE BIAS ... bias` and `vfixture
vcc_fixture 0 {vdd}`). Both sources are ideal and at one level, so the
circuit is the same: the tt tables came out the same to every digit
written, and signoff's logic still passes.

### Grid, arcs and thresholds

- Input slew (20 to 80 %): 15, 25, 50, 120 ps. Output load on each output:
  2, 10, 25 fF. 10 fF is the quiet bench's load; the cell's own output
  transitions at 10 fF are 17.7 ps (ss_cold, a fall) to 56.2 ps (ss_hot, a
  rise) for a 50 ps input, so a strip's input slews lie inside the axis.
- The 25 ps slew is the one added point. A dense run at tt and ss_hot
  (8 slews, 15 to 120 ps, by 7 loads, 2 to 25 fF: `characterise.py --corner
  tt --corner ss_hot --slews ... --loads ... --out build/char/dense.json`,
  3 min 34 s on 3 cores, not kept) against the linear interpolation of
  smaller grids: the plain 3 x 3 (15, 50, 120 ps by 2, 10, 25 fF) is off
  between its points by up to 2.9 ps in a delay (1.44 times arcs' bound of
  5 % or 2 ps; ss_hot S0 -> Y_N fall) and 6.7 ps in a transition (3.3
  times); with 25 ps added, 1.1 ps (0.56 times) and 3.8 ps (1.9 times).
  The transitions keep a bend: a falling output's 20 to 80 % time against
  input slew is V-shaped at a heavy load (load-bound for a fast input,
  input-bound for a slow one). Five slews (15, 25, 35, 65, 120 ps) would
  bring it to 2.7 ps (1.35 times); signoff's arcs for cells compares grid
  points only, so the 4 x 3 grid was kept. (The dense run covers tt and
  ss_hot, not the other four corners.)
- Thresholds: input and output 50 %, slew 20 and 80 % (the library's
  `*_threshold_pct_*`). An input's 0 and 100 % are its two levels. An
  output's 0 and 100 % are its first and last value in the run, as signoff
  measures an output whose swing does not reach its rails (its thresholds
  on 0 .. vdd are never crossed).
- Arcs: what signoff's liberty check asks for ("no arc ... is missing"),
  worked out from Y's function and the legal pairs
  (`function_lib.required_arcs`; `characterise.py arcs` lists them): per
  output, A and B (positive unate to Y, negative to Y_N) and S0, which
  moves Y up in one side state and down in the other, so it has two timing
  groups, each with its `when`: S0 -> Y positive unate `when "!A & B"` and
  negative unate `when "A & !B"` (Y_N the other way round). 8 timing
  groups, 16 arcs. related_pin is the first pin of each pair.
- Side states: each table holds the slowest side state that its when
  allows (signoff: "a delay must be that of the slowest side state"), and
  the longest transition; A's and B's two side states differ by at most
  0.15 ps (ss_hot). Every side state's own figures stay in the data file
  (`rise_by_side_state`, `fall_by_side_state`).
- Measurement. Each threshold must be crossed exactly once; the run fails
  on no crossing or two, an output that does not end across its levels
  window (the [[cell]]'s Y levels), an output that should stay and moves
  past its window, a vector missing from the waveform, a value that is not
  finite, a run short of its end, or an output crossing 50 % before the
  input's edge begins (1 % of its swing).
- Negative delays, ss_cold only, in the tables made before C1 and the
  tails' new place (the re-made tables have none; their least delay is
  0.3 ps): B -> Y rise -2.17 ps and A -> Y rise
  -2.13 ps (25 ps, 2 fF), down to -0.58 ps on Y_N. While a pair is balanced
  its emitter node falls (tt: both halves at 150 uA), and at ss_cold the
  tail NMOS leaves saturation: in the run A rise with B=1 S0=0 (50 ps, 2 fF,
  the tail node saved apart, not kept) T1 fell from 0.359 to 0.256 V, the
  cell's VCC current from 448 to 384 uA, and the outputs' common mode rose
  by 55 mV, so the rising output met its 50 % 0.8 ps before the input. The
  figure is ngspice's and signoff's alike; function_lib.py allows a
  negative delay down to the start of the input's edge (-S / 1.2).

### What is measured and stated

At 50 ps input slew, 10 fF on each output (the slowest side state), from
lib/char/cmux2_x1.json as re-made on 2026-12-20 (`make characterise`,
after C1 and the tails' new place, docs/cells/cmux2_x1.md):

| corner | A -> Y rise / fall | S0 -> Y rise / fall | Y rise / fall transition (A) | A, A_N, S0, S0_N capacitance | leakage |
|---|---|---|---|---|---|
| tt | 11.3 / 15.6 ps | 15.8 / 19.6 ps | 42.7 / 21.1 ps | 7.19, 7.24, 14.58, 14.91 fF | 976.9 uW |
| ss_hot | 11.0 / 18.9 ps | 19.0 / 24.8 ps | 52.0 / 22.7 ps | 7.70, 7.77, 15.06, 15.38 fF | 638.8 uW |
| ss_cold | 9.2 / 16.0 ps | 16.1 / 21.6 ps | 50.4 / 18.1 ps | 7.51, 7.57, 14.86, 15.19 fF | 645.8 uW |
| ff_cold | 10.8 / 13.5 ps | 13.5 / 16.5 ps | 31.0 / 19.7 ps | 6.72, 6.77, 14.16, 14.49 fF | 1446.3 uW |
| ff_wcs_cold | 11.9 / 14.8 ps | 15.2 / 18.6 ps | 36.0 / 20.9 ps | 6.70, 6.74, 14.13, 14.46 fF | 1230.0 uW |
| ss_bcs_hot | 9.6 / 17.2 ps | 16.7 / 21.8 ps | 48.6 / 22.0 ps | 7.71, 7.77, 15.09, 15.41 fF | 740.6 uW |

Over the whole tables: delays 0.3 to 40.3 ps, transitions 5.2 to
85.7 ps (the run before C1: -2.2 to 40.5 ps and 5.1 to 91.9 ps). A rising output is slower than a falling one: it rises through
the 833 Ohm load, it falls through the switched tail current.

- Pin capacitance: charge over swing: what the pin's own source delivered
  from the start of the edge to the end of the run, less its standing
  current, over the pin's swing. Until selbuf the standing current was
  taken as the final one (the base current); since selbuf, whose inputs
  carry a current through R3 and R4 that reverses with the input, it is
  taken to follow the pin's voltage in a straight line from its value at
  the start of the edge to its value at the end (`pin_charge`,
  docs/cells/selbuf.md "Pin capacitance"); for cmux2_x1's inputs the two
  agree, their standing current being a base current; at 50 ps (signoff's slew for edges that only lead up to a
  measure) and 2 fF, in each of the 8 trials that move the pin's pair (both
  edges, every state of the other pairs); the mean. A's trials span 5.7 to
  8.2 fF (tt): the larger where its pair is selected and switches the
  output (its base-collector charge moves with the output). The wiring
  alone, the earlier figure, was 1.25 fF (A) and 4.46 fF (S0).
- Leakage: the supplies' DC power (VCC, VEE, S1, S1_N; the fixture's
  vfixture is not the cell's) at the operating point of each of the 8
  vectors of A, B, S0, as `leakage_power` with its `when`, and their mean
  as `cell_leakage_power`. For a CML cell it is the standing current of
  both tails through Rsh: the 8 states agree to 6 digits.
- Internal power, as signoff's arcs defines energy: the supplies' energy
  in the trial (charge less the final current, times the source's volts)
  less C vdd^2 / 2 for each output that switches (C its load), shared
  between the two outputs that switch; for an output pin, a table per arc
  (`related_pin`, and `when` for S0), the mean over side states. A CML cell
  draws the same current whatever it does, so the supplies give almost
  nothing beyond leakage, and the figure is about -C vdd^2 / 2 per output
  edge (-2.6 fJ at 2 fF, tt): it cancels the C vdd^2 / 2 that a power tool
  adds for each output edge on a net that swings 0.25 V, not vdd. For an
  input pin (scalar), the supplies' energy when its pair moves and no
  output switches, halved between the pair's two pins: +-0.05 fJ for A,
  +1.2 / -2.1 fJ for S0 (rise / fall, tt).

### signoff's verdict

Re-run on 2026-12-20 with selbuf in the library and cmux2_x1 re-made with
C1 (`signoff run signoff/bexlay.toml -j 4`, signoff 1.6c, commit 5c8bfa4
and its docs): liberty 123 of 123, arcs 611 of 615; the four open items
are selbuf's pin capacitances (signoff/pending, a `tool:` row;
docs/cells/selbuf.md). The figures below are those of the run before C1:

`signoff run signoff/bexlay.toml --only liberty,arcs -j 3` (this branch,
signoff 1.6c, after `make views`; 56 s):

    PASS  liberty      92 of 92 items passed, 1 s
    PASS  arcs         681 of 681 items passed, 55 s

Of arcs' items: 576 delays and slews (192 at one grid point of each
table, drawn short of the longest slew, and 384 at the three points
about each sharp bend that it finds by its own measure, mostly in the
transition tables), 36 capacitances, 48 energies, 21 leakages (at each
corner the mean and the lowest, the highest and one drawn state, which
may repeat one of them). No delay or slew lies more than 0.08 ps outside ngspice's range
of side states and ways there (ff_cold, A -> Y rise transition at 15 ps,
25 fF: table 38.77 ps, ngspice 38.60 to 38.69 ps); the farthest from any
ngspice figure is 0.37 ps (ss_bcs_hot, B -> Y_N rise transition at 25 ps,
2 fF). Capacitance: A 6.924 fF against ngspice's 5.691 to 8.028 fF, S0
11.97 fF against 11.87 to 11.91 fF (tt). Leakage: 976.9 uW against 978.1 uW
from all sources (the inputs' base currents are in the latter). Energy:
Y's rise plus fall -5.57 fJ at 15 ps, 2 fF against -11.12 fJ for both
outputs (tt; arcs shares it among the outputs that switch).

liberty passes its `specify` item too: verilog/cmux2_x1.v now carries
path delays, the tt tables' figures at 50 ps and 10 fF (picked by hand
from the data file, the larger of the two S0 arcs), which signoff holds
within each path's range of table values over all corners.

### Run times

`make characterise CHAR_JOBS=3` under `taskset -c 5,6,7` (3 ngspice
workers, one thread each; this branch): 156 trials and 8 operating points
per corner.

| corner | tt | ss_hot | ss_cold | ff_cold | ff_wcs_cold | ss_bcs_hot | all |
|---|---|---|---|---|---|---|---|
| seconds | 20.7 | 26.0 | 21.5 | 21.8 | 21.6 | 34.6 | 150 (2 min 30 s) |

Two runs made the same figures to the last digit; only the run times
moved.

### Cross-checks and tests

- `make char-crosscheck` (in `make check` through own):
  scripts/char_crosscheck.py writes its own deck (not characterise.py's
  code), runs ngspice once, and finds one delay twice apart from
  characterise.py: numpy on the raw waveform, and ngspice's own `meas`.
  tt, A -> Y rise with B=1 S0=0, 50 ps, 10 fF: data file 9.479 ps, numpy
  9.479 ps, ngspice meas 9.478 ps (bound 0.1 ps). Also run by hand at
  ss_cold, S0 -> Y_N fall with A=0 B=1, 15 ps, 25 fF: 31.991, 31.991,
  31.992 ps.
- tests/cli/test_characterise.sh (in `make cli`): the measurement code on
  written waveforms (tests/cases/characterise): delays, transitions and a
  charge worked out by hand, rising and falling; a negative delay just
  after the input's edge begins is taken and one just before it fails,
  both edge orders; a missing vector, a value that is no number, a nan, a
  short row, a run that stops short, two crossings, an output that does not
  switch each fail; and the 8 arcs of cmux2_x1.
- tests/cli/test_function_lib.sh: a data file for txor (Y = A ^ S, every
  arc split by when) gives its tables; a stale hash, a fixture cell with no
  hash, a garbled file, another cell's file, a missing arc, an arc the
  function does not have, a missing corner, a corner at another vdd, a
  table of the wrong shape, a NaN, a transition of 0, a delay just before
  its edge, a pin with no capacitance and three leakage states of four
  each fail; a new comment in the netlist keeps its hash.

### Not done

- The corners' capacitance styles: as for the wiring above, one typical
  extraction serves every corner (`plan:liberty:corner_parasitics`); the
  corner's `cap` reaches only the device models.
- Between grid points the transitions can be off by up to 3.8 ps (section
  "Grid" above); signoff for cells does not compare there.
- The input pins' internal energy (about 0 for A and B) is within arcs'
  slack rather than within a factor; it is measured, not set to 0.
- bias and ringend have no data file: bias has no logic (signoff's tail
  bench stands in), ringend no output.
