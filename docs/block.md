# The routed block: blocks/strips

The first block built of the library's row cells (architecture section 7,
"Routed block"; section 4, the frame). It uses every row cell as it is
drawn now, and signoff's routed check judges its GDS: the kit's KLayout
DRC deck and LVS of every cell's transistors against the database.

## What it is

blocks/strips/strips.v is a 4:1 selection of CML data in which one of the
four inputs is a two-driver bus:

    bus = en0 ? e0 : en1 ? e1 : idle (the bus's Type II high on both lines)
    y   = sel1 ? (sel0 ? bus : d2) : (sel0 ? d1 : d0)

Every signal is a differential pair X / X_N. Four strips, one a row; the
strip file blocks/strips/strips.txt gives them, bottom row first:

| row | strip | orientation | cells, left to right | width (um) |
|---|---|---|---|---|
| 0 | st3 | R0 | ringend, bias, selbuf (en1), trid_x1 (e1), ringend | 87.84 |
| 1 | st2 | MX | ringend, bias, selbuf (en0), trid_x1 (e0), busload, ringend | 97.44 |
| 2 | st0 | R0 | ringend, bias, selbuf (sel0), cmux2_x1 (d0, d1), cmux2_x1 (d2, bus), ringend | 140.64 |
| 3 | st1 | MX | ringend, bias, selbuf (sel1), cmux2_x1 (m0, m1), ringend | 105.12 |

Each strip has its own BIAS, S0, S0_N, S1 and S1_N nets (stN_bias,
stN_s0, ...): its bias cell drives BIAS and its selbuf drives S0/S0_N, on
the frame's Metal3 tracks, joined by abutment. S1 and S1_N have no driver
here (no cell of these strips reads them). The two bus drivers sit one a
strip, each enabled by its own selbuf (design review T1), on the bus's one
busload, whose RSH node YSH is routed to both trid_x1 (second review cases
1 and 2).

## How it is made: `make block`

Into build/block/, in about 10 s on one core (the route itself 4 to 6 s):

1. OpenROAD (scripts/block/flow.tcl) reads the kit's technology LEF
   (sg13g2_tech.lef), the site LEF and the committed cell LEFs, and the
   netlist.
2. scripts/block/place.tcl places the strips from the strip file, the only
   placement input:
   - one row a strip on site bexlay_tall, bottom row first, made with
     odb's dbRow_create (R0 and MX alternating, so that rows share a
     rail), from x = 4.80 um and y = 9.60 um;
   - each strip's cells abutted in the file's order on the 0.48 um grid,
     from x = 9.60 um: the first 4.80 um of each row and the last 4.80 um
     past the widest strip are the supply zones, with no cell in them;
   - past a shorter strip's right ringend the row is left empty (the strip
     file's `ends gap`: the library has no filler cell); DRC judges the
     gaps;
   - the strips' track nets marked special, so that the router leaves
     them;
   - Metal3 obstructions over each row's track band (cell y 2.58 to 8.46,
     mirrored in MX rows) along the strip, so that no signal wire runs
     along the CML selects or the bias line.
   It refuses, with the file's line, a strip file that it cannot place
   as the frame wants: an unknown keyword; an orientation other than R0
   or MX, or two alike one above the other; a strip that does not read
   ringend | bias | selbuf | cells ... | ringend; an instance the netlist
   lacks, placed twice or placed nowhere; no `ends` line. It refuses a
   netlist whose strip cells do not share each track net, whose track net
   is also on a signal pin or block pin, or whose two strips share one
   (tests/cli/test_block_place.sh, 17 cases).
3. Supplies (pdngen): Metal1 followpins 0.96 um wide on the rails carry
   them across the supply zones and the gaps; in each zone a pair of
   Metal4 straps (1.2 um wide, 0.6 um apart; Metal4 runs vertical in the
   technology LEF) joins the rails by via stacks and runs to the die's
   top and bottom edges, where the straps are the block's VCC and VEE
   pins. Metal5 straps were tried first: pdngen takes Metal5 as
   horizontal and reported "Unable to repair all channels" (PDN-0179).
4. Tracks: Metal2 at offset 0.24 um and pitch 0.48 um (the frame's pin
   grid), the other layers at the technology LEF's pitches. Pins:
   place_pins on Metal4, on the die's top and bottom edges.
5. global_route and detailed_route on Metal2 to Metal5, one thread.
   `make block` fails if the detailed router leaves a violation.
6. KLayout (scripts/block/stream.py, the klayout Python module) reads the
   routed DEF with the kit's stream layer map (sg13g2.map) and takes each
   cell whole from its own GDS (build/gds/CELL.gds); the block's pin
   names go on the pin layers' text datatype (25) and on their pin
   datatype (2).
7. scripts/block/figures.py prints the figures below and writes
   build/block/figures.json.

## Figures

From `make block` on commit 77606ad, 2026-12-20 17:17 UTC, on this
project's machine (8 cores; the flow ran on one OpenROAD thread). The same
run in a copy of the project at 17:05 UTC gave the same figures but for the
times (route 5.18 s there, 3.93 s here). The whole target, with the stream
and the figures, takes about 10 s. In CI (.ci/run on a clean clone of
122e8c6, 2 cores, 2026-12-20) the same figures came out, with place
0.024 s and route 3.687 s.

| Figure | Value | Unit |
|---|---:|---|
| die width | 159.840 | um |
| die height | 79.680 | um |
| core (row) area, 4 rows | 9086.515 | um^2 |
| cell area (instances' master sizes) | 6517.325 | um^2 |
| utilisation (cell area / row area) | 71.73 | % |
| instances | 22 | instances |
| nets, signal (not special) | 27 | nets |
| nets, special | 22 | nets |
| block pins | 22 | pins |
| routed wirelength, Metal2 | 172.290 | um |
| routed wirelength, Metal3 | 201.660 | um |
| routed wirelength, Metal4 | 438.240 | um |
| routed wirelength, all layers | 812.190 | um |
| routed vias, Via2 | 44 | vias |
| routed vias, Via3 | 28 | vias |
| special wiring, Metal1 | 751.200 | um |
| special wiring, Metal4 | 318.720 | um |
| special vias, Via1 | 10 | vias |
| special vias, Via2 | 10 | vias |
| special vias, Via3 | 10 | vias |
| place time (flow.tcl, read to placed pins) | 0.026 | s |
| route time (global and detailed) | 3.927 | s |
| OpenROAD threads | 1 | threads |
| detailed router violations (route_drc.rpt) | 0 | violations |

Hand checks of the table: the cell area is 15.12 um x (87.84 + 97.44 +
140.64 + 105.12) um = 6517.325 um2, and the row area 4 x 150.24 um x
15.12 um = 9086.515 um2 (a row is the widest strip, 140.64 um, and two
supply zones of 4.80 um, 313 sites of 0.48 um), so the utilisation is
71.73 %. The special wiring on Metal1 is five rails (y = 9.60, 24.72,
39.84, 54.96 and 70.08 um) of 150.24 um, 751.20 um; on Metal4 four straps
of the die's height, 4 x 79.68 um = 318.72 um; the ten via stacks are one
at each strap's crossing with a rail of its own net.

Each differential pair's routed length, from the same run (a pair is a
line `// pair: P P_N` of the netlist):

| Pair | L(P) (um) | L(P_N) (um) | Mismatch (um) | Mismatch (% of the longer) |
|---|---:|---:|---:|---:|
| d0 / d0_n | 28.800 | 29.760 | 0.960 | 3.23 |
| d1 / d1_n | 29.220 | 30.240 | 1.020 | 3.37 |
| d2 / d2_n | 28.800 | 29.280 | 0.480 | 1.64 |
| e0 / e0_n | 31.560 | 30.600 | 0.960 | 3.04 |
| e1 / e1_n | 18.720 | 20.100 | 1.380 | 6.87 |
| sel0 / sel0_n | 29.700 | 29.820 | 0.120 | 0.40 |
| sel1 / sel1_n | 22.980 | 20.460 | 2.520 | 10.97 |
| en0 / en0_n | 30.120 | 30.240 | 0.120 | 0.40 |
| en1 / en1_n | 22.980 | 20.670 | 2.310 | 10.05 |
| m0 / m0_n | 14.730 | 23.730 | 9.000 | 37.93 |
| m1 / m1_n | 36.480 | 23.940 | 12.540 | 34.38 |
| bus / bus_n | 79.140 | 78.600 | 0.540 | 0.68 |
| y / y_n | 22.980 | 21.660 | 1.320 | 5.74 |

figures.py reads each net's wiring twice, from the database (odb's wire
decoder) and from the DEF text with a parser of its own, and fails unless
the two agree per net and layer; in this run they agreed on all 27 routed
nets and both special nets with wiring. Its helper also added up the DEF's
segments of two pairs by hand: bus, Metal2 10.500 + Metal3 45.840 + Metal4
22.800 = 79.140 um, and bus_n, 2.100 + 46.260 + 30.240 = 78.600 um, a
mismatch of 0.540 um, as the table gives; m0 14.730 um and m0_n 23.730 um
likewise.

What sets the mismatch: most pairs stay within 3.4 % (1.4 um); the
selects of the upper strips and e1 reach 6.9 to 11 %; the two inner pairs
m0 and m1, from the first level's cmux2_x1 to the second level's, reach
38 % and 34 % (9.0 um and 12.5 um). cmux2_x1 has its Y pin at x = 18.96
um and Y_N at x = 0.24 um of the cell, its A and A_N at 10.32 um and
16.08 um (lef/cmux2_x1.lef): Y runs 8.64 um along x to the next level's
A, Y_N 15.84 um to its A_N. The router has no length matching. Keeping
each pair's two block pins side by side (place_pins -group_pins) was
tried and not kept: it moved the block pins away from the cells' pins and
raised the mismatch of sel0 to 27.7 %, en0 to 34.7 % and y to 33.6 %
(make block, 2026-12-20, in the same copy). 12.5 um of Metal3 is a small
fraction of a CML output's load; it is not simulated here (no extraction
of the block is simulated yet).

## Sign-off

signoff's routed check (`signoff run signoff/bexlay.toml -j 4`, the full
run on this branch, 2026-12-20, 20 min 13 s on 8 cores; verdict OPEN, its
open items all in signoff/pending): 8 of 8 items passed in 36 s.

- uses/bias, uses/busload, uses/cmux2_x1, uses/ringend, uses/selbuf,
  uses/trid_x1: "as now drawn" (every row cell, each the same as its own
  GDS);
- drc/KLayout: no violation of the kit's KLayout deck, the gaps past the
  short strips and the supply zones included;
- lvs: 101 devices match;
- noted by signoff: the block's timing, antennas and density are not
  checked.

The planted fault strip_flip (tests/faults/strip_flip.patch: the bias
cell of the bottom strip placed flipped about X in its R0 row) was caught
in the same run by signoff's faults check: "caught by routed:lvs: the ports
vcc and vee are shorted (that net is the substrate's)". A run of the
routed check by hand in a patched copy (the same day) also failed its
drc/KLayout item: Act.a, M1.a and M3.a where the flipped cell's rails and
tracks meet its neighbours'. The flip is about X: about Y a cell still
joins (design review, "B1. A strip cell flipped about Y still joins").

## Not checked or not built

- Antennas: the cells' LEFs carry no antenna data, so no antenna check
  can judge the block (signoff/pending plan:block:antenna).
- Density: the kit's density rules, run by hand on build/block/strips.gds
  (run_drc.py --density_only, 2026-12-20), find Metal1 18.19 %, Metal2
  4.05 %, Metal3 5.47 %, Metal4 3.72 %, Metal5 6.61 % and TopMetal1 5.20 %
  against a least of 35 % (25 % on TopMetal1): the block has no fill
  (plan:block:density).
- Wiring from block pins into track ends, for a strip whose selects or
  BIAS come from outside, and a filler cell for gaps inside a strip: this
  block needs neither (plan:block:track_ends, plan:block:filler).
- No simulation of the routed block, and no timing of it.

## Picture

![The routed block strips: four rows of cells, the supply straps at the left and right, the routes on Metal2 to Metal4](block.png)

docs/block.png is a generated file: `make block-picture` makes it with
scripts/block/picture.py from build/block/strips.gds (`make block`), and
it is committed with its generator; it is never drawn or edited by hand.
After a change to the block, run `make block-picture` again and commit
the new PNG with the change.

The picture in the repository comes from this run: `make -j4 cells`, then
`make block` (OpenROAD's detailed router left 0 violations; die
159.84 um x 79.68 um) and `make block-picture` on branch picture15, from
the flow of commit 1333216. It is 1600 x 800 px, 46 242 bytes, at
9.11 px/um. Two runs on the same GDS gave the same bytes, and `make
block-picture` on commit 77606ad (2026-12-20) gave the same bytes again.

How it is drawn: KLayout's layout view (the klayout Python module) with
the kit's layer properties file sg13g2.lyp, read where the kit keeps it,
on white. The PNG names its generator in a tEXt chunk "Comment" (a PNG
has no first lines to say so).

- The block's own wiring is drawn in the kit's colours, with the outlines
  darkened:
  - Metal2: grey, filled solid;
  - Metal3: red, filled solid;
  - Metal4: green, filled solid; the supply straps and pins keep the
    kit's stipple;
  - Metal5: yellow (the block has no Metal5 route);
  - Metal1: blue, with the kit's stipple (the rails across the supply
    zones);
  - the vias are drawn on top of the metals, as small squares.
- The cells' insides (Metal1 to Metal5 and the vias) are drawn in outline
  only, 70 % of the way to white. The cells' outlines (prBoundary) are
  grey. The die (DIEAREA) is black.
- Nothing below Metal1 is drawn, and neither are the cells' pin labels.
  The block's pin names sit above the die for the pins on its top edge
  and below it for the pins on its bottom edge. Where two names would
  overlap, one moves to a second line.

What it shows:

- Four rows, 15.12 um high, separated by the Metal1 rails. The rails
  alternate VEE (y = 9.6, 39.84, 70.08 um) and VCC (y = 24.72, 54.96 um).
  From the bottom the rows are st3 (R0), st2 (MX), st0 (R0) and st1 (MX).
  Each row starts with a ringend, then a bias and a selbuf; the wide
  cells with the pale yellow outlines (the Metal5 of their cap_cmim) are
  the cmux2_x1.
- Two supply zones, one at the left and one at the right, with no cell
  in them. Each holds a pair of Metal4 straps (1.2 um wide, 0.6 um
  apart) that run the die's full height. The VCC strap (x = 5.7 um and
  151.14 um) meets the VCC rails through via stacks, and the VEE strap
  (x = 7.5 um and 152.94 um) meets the VEE rails the same way.
- The signal routes: Metal4 runs vertical from the block's pins on the
  die's top and bottom edges, Metal3 runs horizontal and Metal2 vertical
  down to the cells' pins.

tests/cli/test_block_picture.sh (in `make cli`) tests the script:

- a hand-written case of two Metal2 rectangles gives a PNG of the size
  asked for, in the kit's Metal2 colour;
- sizes at the limits pass, and sizes just past them fail;
- each of these inputs fails: a missing GDS, a file that is not a GDS, a
  GDS cut short, a GDS with two top cells or with none, and a missing or
  garbled layer properties file;
- the committed PNG is at most 1600 x 800 px and under 300 kB, and its
  Comment names its generator.
