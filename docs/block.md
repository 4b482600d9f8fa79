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
| 0 | st3 | R0 | ringend, bias, selbuf (en1), trid_x1 (e1), ringend | 90.24 |
| 1 | st2 | MX | ringend, bias, selbuf (en0), trid_x1 (e0), busload, ringend | 99.84 |
| 2 | st0 | R0 | ringend, bias, selbuf (sel0), cmux2_x1 (d0, d1), cmux2_x1 (d2, bus), ringend | 139.68 |
| 3 | st1 | MX | ringend, bias, selbuf (sel1), cmux2_x1 (m0, m1), ringend | 104.16 |

Each strip has its own BIAS, S0, S0_N, S1 and S1_N nets (stN_bias,
stN_s0, ...): its bias cell drives BIAS and its selbuf drives S0/S0_N, on
the frame's Metal3 tracks, joined by abutment. S1 and S1_N have no driver
here (no cell of these strips reads them). The two bus drivers sit one a
strip, each enabled by its own selbuf (design review T1), on the bus's one
busload, whose RSH node YSH is routed to both trid_x1 (second review cases
1 and 2).

## How it is made: `make block`

Into build/block/, in about 15 s on one core (14.2 s in the run below,
the route 8.62 s of it). First scripts/select_load.py check compares
lib/char/select_load.json with signoff's extraction of the cells
(build/extracted, made again when a cell changes) and fails on a changed
netlist hash or a missing weight. Then:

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
   is also on a signal pin or block pin, or whose two strips share one.
   It refuses a strip whose load on S0 or S0_N is over the limit of
   lib/char/select_load.json ("Select load" below), and a select load
   file that is missing, garbled or lacks a cell's weight
   (tests/cli/test_block_place.sh, 23 cases, all passed on the working
   tree of the select-levels change, 2026-12-20).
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

From `make block` on the working tree of the trid_x1 change (on commit
1f48e0f), 2026-12-21 08:11 UTC, on this project's machine (8 cores; the
flow ran on one OpenROAD thread). The whole target took 14.2 s, timed by
the first and last writes of its log, with signoff's extraction of the six
cells already up to date.

| Figure | Value | Unit |
|---|---:|---|
| die width | 158.880 | um |
| die height | 79.680 | um |
| core (row) area, 4 rows | 9028.454 | um^2 |
| cell area (instances' master sizes) | 6560.870 | um^2 |
| utilisation (cell area / row area) | 72.67 | % |
| instances | 22 | instances |
| nets, signal (not special) | 27 | nets |
| nets, special | 22 | nets |
| block pins | 22 | pins |
| routed wirelength, Metal2 | 168.240 | um |
| routed wirelength, Metal3 | 201.900 | um |
| routed wirelength, Metal4 | 442.260 | um |
| routed wirelength, all layers | 812.400 | um |
| routed vias, Via2 | 40 | vias |
| routed vias, Via3 | 29 | vias |
| special wiring, Metal1 | 746.400 | um |
| special wiring, Metal4 | 318.720 | um |
| special vias, Via1 | 10 | vias |
| special vias, Via2 | 10 | vias |
| special vias, Via3 | 10 | vias |
| place time (flow.tcl, read to placed pins) | 0.305 | s |
| route time (global and detailed) | 8.624 | s |
| OpenROAD threads | 1 | threads |
| detailed router violations (route_drc.rpt) | 0 | violations |

Hand checks of the table, redone on this run, read from
build/block/strips.def (DIEAREA, the ROW lines, COMPONENTS and
SPECIALNETS) and the cell LEFs' SIZE lines: the strips start at x = 9.60
um and their right ringends at 98.88, 108.48, 148.32 and 112.80 um
(st3, st2, st0, st1), each 0.96 um wide, so the strips are 90.24,
99.84, 139.68 and 104.16 um wide. The cell area is 15.12 um x (90.24 +
99.84 + 139.68 + 104.16) um = 15.12 um x 433.92 um = 6560.870 um2, and
the row area 4 x 149.28 um x 15.12 um = 9028.454 um2 (a row is the
widest strip, 139.68 um, and two supply zones of 4.80 um: the ROW lines'
311 sites of 0.48 um), so the utilisation is 72.67 %. The die is 4.80 +
149.28 + 4.80 = 158.88 um wide. The special wiring on Metal1 is five
rails (y = 9.60, 24.72, 39.84, 54.96 and 70.08 um, x = 4.80 to 154.08
um) of 149.28 um, 746.40 um; on Metal4 four straps of the die's height,
4 x 79.68 um = 318.72 um (VCC at x = 5.70 and 150.18 um, VEE at x = 7.50
and 151.98 um); the ten via stacks are one at each strap's crossing with
a rail of its own net (VCC 2 straps x 2 rails, VEE 2 x 3).

Each differential pair's routed length, from the same run (a pair is a
line `// pair: P P_N` of the netlist):

| Pair | L(P) (um) | L(P_N) (um) | Mismatch (um) | Mismatch (% of the longer) |
|---|---:|---:|---:|---:|
| d0 / d0_n | 29.280 | 28.800 | 0.480 | 1.64 |
| d1 / d1_n | 29.700 | 30.240 | 0.540 | 1.79 |
| d2 / d2_n | 29.760 | 28.800 | 0.960 | 3.23 |
| e0 / e0_n | 30.600 | 31.080 | 0.480 | 1.54 |
| e1 / e1_n | 19.680 | 19.620 | 0.060 | 0.30 |
| sel0 / sel0_n | 29.700 | 29.820 | 0.120 | 0.40 |
| sel1 / sel1_n | 22.980 | 20.460 | 2.520 | 10.97 |
| en0 / en0_n | 30.120 | 29.280 | 0.840 | 2.79 |
| en1 / en1_n | 22.980 | 21.840 | 1.140 | 4.96 |
| m0 / m0_n | 14.730 | 23.730 | 9.000 | 37.93 |
| m1 / m1_n | 36.480 | 23.940 | 12.540 | 34.38 |
| bus / bus_n | 75.060 | 77.640 | 2.580 | 3.32 |
| y / y_n | 22.980 | 22.620 | 0.360 | 1.57 |

figures.py reads each net's wiring twice, from the database (odb's wire
decoder) and from the DEF text with a parser of its own, and fails unless
the two agree per net and layer; in this run they agreed on all 27 routed
nets and both special nets with wiring (123 per-layer lengths and via
counts).

Summed by hand again, from the NETS section of this run's
build/block/strips.def, each ROUTED and NEW path's centre line as |dx| +
|dy| between its points (the RECT patches and the vias not counted, as
in figures.py):

| Net | Metal2 (um) | Metal3 (um) | Metal4 (um) | In all (um) |
|---|---:|---:|---:|---:|
| bus | 2.940 + 10.080 + 11.340 = 24.360 | 13.440 + 28.800 + 0.240 + 0.240 = 42.720 | 7.980 | 75.060 |
| bus_n | 1.680 + 0.840 = 2.520 | 30.960 + 12.000 + 0.240 + 1.680 = 44.880 | 9.240 + 21.000 = 30.240 | 77.640 |
| m0 | 0.420 + 0.960 + 3.780 + 1.050 = 6.210 | 0.240 + 0.840 + 7.440 = 8.520 | 0 | 14.730 |
| m0_n | 1.470 + 0.480 + 5.040 = 6.990 | 6.960 + 9.360 + 0.420 = 16.740 | 0 | 23.730 |

The bus pair's mismatch is 77.640 - 75.060 = 2.580 um, 3.32 % of 77.640
um, and m0's 9.000 um, 37.93 % of 23.730 um, as the pair table gives. The
other 22 nets of the pair table were summed from the same DEF text by a
throwaway Python script written apart from figures.py (not kept): every
one of the 26 lengths equals the table's, and so do the layer totals
(168.240, 201.900 and 442.260 um) and the vias (40 Via2, 29 Via3).

What sets the mismatch: ten of the thirteen pairs stay within 4.96 %
(2.58 um at most, on the bus), sel1 reaches 11 % (2.5 um), and the two
inner pairs m0 and m1, from the first level's cmux2_x1 to the second
level's, reach 38 % and 34 % (9.0 um and 12.5 um). cmux2_x1 has
its Y pin at x = 18.96 um and Y_N at x = 0.24 um of the cell, its A and
A_N at 10.32 um and 16.08 um (lef/cmux2_x1.lef): Y runs 8.64 um along x
to the next level's A, Y_N 15.84 um to its A_N. The router has no
length matching. Keeping each pair's two block pins side by side
(place_pins -group_pins) was tried and not kept: it moved the block pins
away from the cells' pins and raised the mismatch of sel0 to 27.7 %,
en0 to 34.7 % and y to 33.6 % (make block, 2026-12-20, in a copy of the
project, on the block before the select-levels change). 12.5 um of Metal3
is a small fraction of a CML output's load; it is not simulated here (no
extraction of the block is simulated yet).

## Select load

Each strip's selbuf drives S0 and S0_N along the strip, and every other
cell of the strip loads them. place.tcl adds up each line's load from
the cells' weights in lib/char/select_load.json (scripts/select_load.py,
`make select-load`: the charge a cell takes on the line over the 0.40 V
Type I swing, divided by the swing, in ngspice on signoff's extraction;
the largest over edges, held inputs and six corners) and refuses a strip
over the limit. The limit is the sum over the strip that
benches/strip_lib.sp simulates (ringend, bias, selbuf, four cmux2_x1,
ringend). From the same `make block` (build/block/flow.log, lines
`place.tcl: strip ... select load`):

| Strip | Loading cells | S0 (fF) | S0_N (fF) | S0 of limit (%) | S0_N of limit (%) |
|---|---|---:|---:|---:|---:|
| st3 | 2 ringend, bias, trid_x1 | 7.9321 | 11.5755 | 14.8 | 21.1 |
| st2 | 2 ringend, bias, trid_x1, busload | 9.8092 | 13.4515 | 18.4 | 24.5 |
| st0 | 2 ringend, bias, 2 cmux2_x1 | 28.1537 | 28.8489 | 52.7 | 52.6 |
| st1 | 2 ringend, bias, cmux2_x1 | 15.5217 | 15.8673 | 29.1 | 28.9 |
| limit | 2 ringend, bias, 4 cmux2_x1 | 53.4177 | 54.8121 | 100 | 100 |

Added up again by hand from the file's weights (`make select-load`,
2026-12-21) on S0 / S0_N (ringend 0.2097 / 0.2096 fF, bias 2.4703 /
2.4665 fF, cmux2_x1 12.632 / 12.9816 fF, trid_x1 5.0424 / 8.6898 fF,
busload 1.8771 / 1.876 fF), all ten sums equal the log's eight and the
file's limit; for example st3's S0 is 2 x 0.2097 + 2.4703 + 5.0424 =
7.9321 fF and its S0_N 2 x 0.2096 + 2.4665 + 8.6898 = 11.5755 fF.
trid_x1 loads S0_N 1.7 times as much as S0, so the bus strips st3 and
st2 load their two lines unequally.

## Sign-off

signoff's routed check in the full signoff run of 2026-12-21 on the
block above (`signoff run signoff/bexlay.toml -j 6`, 8 cores; verdict
OPEN, its open items all in signoff/pending): 8 of 8 items passed in
20 s.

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
in the same run by signoff's faults check: "caught by routed:lvs: the
ports vcc and vee are shorted (that net is the substrate's)". A run of the
routed check by hand in a patched copy (2026-12-20, on the block before
trid_x1 widened) also failed its drc/KLayout item: Act.a, M1.a and M3.a
where the flipped cell's rails and tracks meet its neighbours'. The flip
is about X: about Y a cell still joins (design review, "B1. A strip cell flipped about Y still joins").

## Not checked or not built

- Antennas: the cells' LEFs carry no antenna data, so no antenna check
  can judge the block (signoff/pending plan:block:antenna).
- Density: the kit's density rules, run by hand on a copy of
  build/block/strips.gds from the `make block` above (run_drc.py
  --density_only, 2026-12-21), find Metal1 18.17 %, Metal2 4.15 %, Metal3
  5.54 %, Metal4 3.75 %, Metal5 6.65 % and TopMetal1 5.23 % against a
  least of 35 % (25 % on TopMetal1): the block has no fill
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

The picture in the repository comes from this run: `make block`
(OpenROAD's detailed router left 0 violations; die 158.88 um x
79.68 um) and then picture.py with the command of `make block-picture`
on the working tree of the trid_x1 change, 2026-12-21. It is 1600 x 800
px, 46 150 bytes, at 9.11 px/um. picture.py run again on the same GDS,
into a temporary file, gave the same bytes.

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
  150.18 um) meets the VCC rails through via stacks, and the VEE strap
  (x = 7.5 um and 151.98 um) meets the VEE rails the same way.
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
