# The Liberty views

lib/bexlay_CORNER.lib holds one function-only Liberty file for each
`[[corner]]` of signoff/bexlay.toml. scripts/function_lib.py writes them
into build/lib (`make`); `make views` copies them onto lib/, and signoff's
`[[rebuilt]]` compares the two. No timing or power yet
(signoff/pending, `plan:liberty:tables`); an output's function comes from
its cell's Verilog model.

## What each file holds, and from where

| item | source |
|---|---|
| pins, in port order | the ports of `.subckt CELL` in cells/CELL.sp, `+` lines included |
| direction of each pin | every `*.PININFO` line inside that subcircuit (up to its `.ends`) |
| area | `SIZE` of build/lef/CELL.lef |
| capacitance of each input and inout pin | the sum of the capacitors with one end on the pin's net in `.subckt CELL` of build/extracted/CELL.spice (`signoff extract`, run by `make`) |
| function of each output | `assign OUT = EXPR;` in module CELL of the Verilog model that the configuration names (`verilog = "verilog/{cell}.v"`), written in Liberty's operators: `~` as `!`, `c ? a : b` as `(c & a) \| (!c & b)`; cmux2_x1's Y is `(S0 & B) \| (!S0 & A)`, Y_N `!((S0 & B) \| (!S0 & A))`. An output with no assign (bias's analog BIAS) has none |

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
cells.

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
110.12 .. 130.97 aF to 122.48 .. 146.53 aF and 96.90 .. 114.24 aF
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
| S0-BIAS sidewall | 37.679 x 0.96 / (2.10 - 0.040 .. 0.045) | 17.56 | 17.60 |
| fringe into the 0.66 um gap | 31.352 x 0.96 x F(0.66) .. 37.009 x 0.96 x F(0.66) | 3.01 | 6.70 |
| fringe into the 2.10 um gap | 31.352 x 0.96 x F(2.10) .. 37.009 x 0.96 x F(2.10) | 8.94 | 17.43 |
| area | 11.994 .. 23.122 x 0.30 x 0.96 | 3.45 | 6.66 |
| the two ends | 31.352 .. 37.009 x 2 x 0.30 | 18.81 | 22.21 |
| Metal1 edges up onto S0 | 17.349 x L x (F(far) - F(near)), each edge | 0 | 1.56 |
| **S0 in all** | | **110.12** | **130.97** |

The band is 120.5 aF +- 9 %. A factor of 2 either way (about 60 or 240 aF)
lies far outside it; so would a missed coupling to S0_N (-58 aF). The
script's tests put 110 and 131 aF just outside, 111 and 130 aF just inside.
(The figures are those of ringend as drawn since cmux2_x1 landed: its
vertical ring strap is 0.50 um of Metal1, was 0.40 um, which moved the
high end from 131.30 aF.)

**Built figure.** build/extracted/ringend.spice gives S0 58.34 aF to S0_N,
17.56 aF to BIAS and 44.76 aF to VEE (substrate included): 120.66 aF, and
build/lib/bexlay_tt.lib writes 0.000121 pF. The command above prints
`PASS ... 121.00 aF, inside the band 110.12 .. 130.97 aF` (`make check`,
this issue's run). Magic's two couplings equal the sidewall formula with
the offset cut to -0.040 um to 0.01 aF; its 44.76 aF to VEE lies inside
the 34.22 .. 54.56 aF that the band gives to S0-VEE, with the two ends'
18.81 aF in it.
