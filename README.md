# bexlay

A C++17 synthesiser and a current-mode-logic (CML) cell library for IHP
SG13G2. A transistor netlist of a current-steering mux or tri-state driver
goes in; DRC- and LVS-clean layout, LEF, Liberty, Verilog, an xschem
schematic and a datasheet come out. The cells are for places beside LNAs and
PLL loop filters, where a CMOS mux's supply-current spikes hurt: a CML cell
draws a nearly constant tail current.

The plan is the architecture document and its design review; the project's
review table is docs/review.md, the frame is docs/frame.md, the bias sizing
docs/bias.md. What is not built or not met yet is in signoff/pending.

## Set-up and the two commands

On a fresh machine of the project's kind (Debian 13 with the EDA tools and
the kit in /opt/pdk), as root:

    bash scripts/setup.sh && make                      # the main job: the tool and the core cells into build/
    bash scripts/setup.sh && make check CELLS=core     # the tests: unit tests, own checks, signoff, pending list

scripts/setup.sh installs the Debian packages the build uses (cmake, g++,
nlohmann-json3-dev, catch2, rsync) and fails if a tool or the kit is missing.
CI runs `.ci/run`, which calls the second command.

## Use

    bexlay rules --from $PDK_ROOT/ihp-sg13g2 --out build/rules/sg13g2.json
    bexlay synth cells/bias.sp --rules rules/sg13g2.json --frame tall --out build/gds/bias.gds
    bexlay abstract build/gds/bias.gds --lef build/lef/bias.lef
    bexlay ring build/gds/cmux2_x1.gds --frame frames/tall.json --netlist cells/cmux2_x1.sp
    make check CELLS=core

`bexlay synth` places MOS tails in the frame's MOS row, npn13G2 PCells (any
Nx from 1 to 10, exported by scripts/export_pcells.py) side by side in the
HBT row with one shared ring side between neighbours, and rppd loads in the
load row; it draws the ptap1 guard ring (Cont and Metal1 over each PCell's
ring Activ, joined to the frame's ring rows, on VEE) and routes every net
on a grid of the frame's pin pitch (src/route/maze.cpp: Metal1 and Metal2,
Metal3 along x between the tracks only), then checks what it drew.
`--debug-gds PATH` writes the drawing as it stood when a run fails.
`bexlay ring` is the guard-ring check (docs/ring.md): every npn13G2 in a
closed ptap ring of the frame's width, with contacts on four sides, on
VEE; `make ring` runs it on every built cell.

In a synthesis netlist net names fold case, as ngspice folds them (`bias`
is the port `BIAS`); lengths run from 1 nm to 1 mm and counts (ng, m, b)
to 1000, Nx to 10, and a value past a range is refused with its file and
line. No bexlay command writes over a file it reads.

`bexlay synth` draws the parameters below and refuses every other one at
its own netlist line, before it draws anything or looks up a PCell variant,
unless it equals the default given (the drawn device's; the table is
src/device/params.cpp, and scripts/export_pcells.py holds the same one):

| device | drawn | refused off its default (default: reason) |
|---|---|---|
| sg13_lv_nmos | w, l, ng | m (1: use ng); as, ad, pd, ps (0: extraction measures the drawn source and drain); z1, z2, pre_layout (0.34u, 0.38u, 1: a pre-layout estimate); wmin (0.15u); rfmode (0: the RF MOS is another device); trise (0), mm_ok (1): simulation settings |
| npn13G2 | Nx (1 to 10) | le (0.9u), we (0.07u): the kit's LVS extracts an npn13G2 only from a 0.07 um x 0.90 um emitter, its DRC (npn13G2.a) allows no other length; Ny (1: the PCell's only value); m (1: use Nx); dtemp (0), selft (1), sw_nqs (0): simulation settings |
| rppd, rsil | w, l, b | m (1); ps (0.18u: the PCell's bend spacing); trise (0), sw_et (0), mm_ok (1): simulation settings |
| cap_cmim | w, l | m (1); mm_ok (0): a simulation setting |

A drawn w or l off the 5 nm grid (rppd l=1.024u), or an MOS finger w/ng
off it, is refused at its line too. A parameter that the kit's model does
not take (sg13_lv_nmos nf) is refused by the netlist reader.

On the rails, synth draws an MOS source on VEE (a strap into the rail), an
rppd or rsil end on VCC (a strap up into the rail), a cap_cmim's bottom
plate on VEE (a via stack onto the rail) and an npn13G2 collector or base
on VCC (routed to the rail, Metal1 along the cell's top edge). It refuses
by name: an npn13G2 emitter on a rail; an npn13G2 collector or base on VEE;
an npn13G2 substrate, MOS body or resistor body off VEE; an MOS gate on a
rail, its drain on VEE, or any MOS terminal on VCC; a load end on VEE; a
cap_cmim bottom plate off VEE or top plate on a rail or track, and a second
cap_cmim; sg13_lv_pmos (no row in frame tall).

The binary is build/cmake/bexlay. `make` writes to build/ only and never
overwrites a committed file. `make views` copies the built LEF, Liberty and
rule table onto the committed lef/, lib/ and rules/sg13g2.json; signoff's
`[[rebuilt]]` compares the two. The Liberty files, one per signoff corner,
carry measured timing, power and input capacitance for cmux2_x1 and
selbuf (scripts/characterise.py on signoff's extraction, lib/char/CELL.json;
`make characterise` re-makes it, `make char-crosscheck` recomputes one
delay apart) and are function-only for bias and ringend, whose pin
capacitance is signoff's typical extraction in every corner, as signoff
extracts with no corner setting (docs/liberty.md, with a hand calculation
of one pin). `bexlay synth` reads the committed
rule table. PCell variants are exported from the kit by `scripts/export_pcells.py` (KLayout,
library SG13_dev) into build/pcells; `make` does this, and synth names the
command when a variant is missing. Every KLayout run the project starts goes
through `scripts/klayout_run.sh RUN_DIR ...`, which sets KLAYOUT_PATH and a
fresh TMPDIR inside RUN_DIR: the kit's PCell library writes fixed-name files
into the temporary folder, so runs that share one collide
(tests/cli/test_klayout_parallel.sh). `make bench-synth` prints the time of
`bexlay synth` for each built cell (budget 10 s a core cell).
`make crosscheck` re-makes, in plain ngspice, the figures that docs/bias.md
and docs/corners_case.md compare (benches/crosscheck, about 5 s); `make
check` runs it, and tests/cli/test_crosscheck.sh tests its comparison.
signoff's bench headroom (benches/headroom.sp) runs every built strip cell at
its operating point, and cmux2_x1 twice in each strip; its post,
scripts/headroom_post.py, finds each npn13G2 in ngspice's expanded listing
of the run and prints the largest V(b) - V(c) and V(c) - V(e), and fails
when the circuit has none (tests/cli/test_headroom_post.sh, in `make cli`).
signoff's bench quiet (benches/quiet.sp, written by scripts/gen_quiet.py)
holds cmux2_x1's supply-current peak-to-peak against the kit's
sg13g2_mux2_1 (PRBS7 at 1 Gb/s, select held and as a clock, 6 to
7 minutes a corner); its post, scripts/quiet_check.py, reads the run's raw
file again and holds every figure to it within 2 %
(tests/cli/test_quiet_check.sh; docs/quiet.md). signoff's bench strip
(benches/strip.sp) simulates the first strip whole, ringend | bias |
selbuf | cmux2_x1 | ringend, on signoff's extraction, its inputs from ideal
sources at the tt levels; strip_lib (benches/strip_lib.sp) simulates a
strip of four cmux2_x1 on one selbuf, selbuf's load limit, its inputs from
a driver strip of cmux2_x1, so at the levels the library makes at each
corner (docs/strip.md). Their post, scripts/strip_post.py, prints the
largest base-collector forward bias and VCE of any HBT over the run, and
of the driver strip apart (tests/cli/test_strip_post.sh).
`make select-load` measures each strip cell's load on S0 and S0_N
(scripts/select_load.py, lib/char/select_load.json; docs/cells/selbuf.md,
"Load limit"); `make block` checks that file against the extraction and
its placement refuses a strip over the limit (tests/cli/test_select_load.sh,
tests/cli/test_block_place.sh).
The tri-state class is trid_x1, a clamp-gated pair whose collectors are the
bus lines, with busload, the one set of loads of a bus of two drivers
(docs/cells/trid_x1.md, docs/cells/busload.md). trid_x1's Verilog and
Liberty are a three-state view: scripts/function_lib.py writes each
output's function and three_state from `assign Y = S0 ? A : 1'bz;`.
signoff's bench bus (benches/bus.sp) puts two trid_x1, each in a strip of
its own with its own selbuf, on one busload read by a cmux2_x1 in a third
strip, on signoff's extraction: each driver alone, the idle bus, and a
handover at one instant; its post, scripts/bus_post.py, prints the largest
base-collector forward bias and VCE over the run and over the handover,
and the bus's settling time (tests/cli/test_bus_post.sh). bus_lib
(benches/bus_lib.sp) is the same bus with its inputs from a driver strip
of cmux2_x1, the disabled driver holding the opposite data.
A cell whose layout does not exist yet can have signoff's logic run on
its schematic alone: `make schematic-logic CELL_TOML=F`, with its [[cell]]
entry held apart in F, writes a scratch configuration of kind models in
build/ (scripts/schematic_config.py); cmux2_x1 was run so before its layout
(docs/cells/cmux2_x1.md).
The supply (1.6 V nominal, corners at +-10 %), the CML levels (Type II
high 0.20 V below VCC, swing 0.25 V; Type I swing 0.40 V), Rsh and the
300 uA tail come from the headroom study, docs/headroom.md; `make headroom`
re-runs its plain-ngspice decks (benches/headroom_*.sp), compares every
figure of the page (benches/headroom_figures.txt) and checks VBE against a
hand calculation from the kit's model (scripts/hand_vbe.py), in about
2 minutes; `make check` runs it.
`make probe` draws each drawable entry of rules/sg13g2.json at its value and
one grid step past it and judges both with one run of the kit's run_drc.py
(docs/probe.md, about 30 s); `make check` runs it, and its misses stand in
signoff/pending as probe:KEY.
`make synth-drc` runs the kit's run_drc.py on the GDS that bexlay synth
gives for synth's test cases (SYNTH_CASES in the Makefile: a CML pair of
npn13G2 at Nx=1 and Nx=2, the tallest cap_cmim, an npn13G2 collector or
base on VCC, lengths just on the 5 nm grid; not cells of the library, so
not signoff's), through scripts/synth_drc.py: one deck run each, about 20 s
on 2 KLayout threads; any marker fails. `make synth-lvs` runs the kit's
KLayout LVS (run_lvs.py) on the same GDS, each against its own netlist,
through scripts/synth_lvs.py: one run each, about 8 s; any mismatch fails.
The deck reads labels on the text purpose (8/25, 10/25, 30/25) and bexlay
writes them on the pin purpose (8/2, 10/2, 30/2), so synth_lvs.py copies
them in the GDS it runs. `make check` runs both.

`make block` builds the first routed block (docs/block.md) into
build/block/: blocks/strips/strips.v, four strips of every row cell, placed
by scripts/block/place.tcl from the strip file blocks/strips/strips.txt
(one line a strip: its orientation and its cells in order; the only
placement input), with its supplies, pins and routes by OpenROAD
(scripts/block/flow.tcl: Metal4 supply straps, signal routes on Metal2 to
Metal5), streamed with the cells' GDS by KLayout (scripts/block/stream.py);
it fails if the detailed router leaves a violation, and prints the block's
figures. About 10 s. signoff's routed check judges the block (DRC and LVS
of its GDS); `make check` builds it first.

## Sign-off

The project needs the `signoff` command (on PATH on the project's machines;
`signoff help`). `make check` runs `signoff run signoff/bexlay.toml`, whose
last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failing item stands in signoff/pending with its reason.
signoff/bexlay.limits.toml is the specification's part, a locked copy that
is never edited here.

## Layout of the repository

| path | what |
|---|---|
| src/ | the tool, by floor (each folder uses only those below it; tests/cli/test_layers.sh): geom, netlist, frame, io; gds, rules; layout (the cell under construction); device, route, lef; place; synth |
| cells/NAME.sp | synthesis input netlists |
| xschem/NAME.sch, .sym | schematics; their netlist is the LVS reference |
| frames/tall.json | the row frame |
| blocks/NAME/ | routed blocks: NAME.v, a structural netlist of row cells, and NAME.txt, its strip file |
| rules/sg13g2.json | the kit's rule table, generated by `bexlay rules` |
| lef/ | LEF abstracts, generated by `bexlay abstract` |
| lib/ | Liberty, one file per signoff corner, generated by scripts/function_lib.py (docs/liberty.md); lib/char/: measured tables, generated by scripts/characterise.py |
| verilog/ | Verilog views (cmux2_x1 and selbuf with specify delays from their tt tables; trid_x1 three-state); scripts/function_lib.py takes each output's Liberty function and three_state from their assigns |
| docs/block.md, docs/block.png | the routed block; docs/block.png is its picture, generated by scripts/block/picture.py (`make block-picture`) |
| docs/cells/NAME.md | datasheets (cmux2_x1, selbuf, trid_x1, busload: stubs); docs/quiet.md, the quiet bench and its attempts; docs/strip.md, the strip and bus benches |
| benches/ | ngspice benches that signoff runs; benches/crosscheck: the docs' plain-ngspice cross-checks |
| signoff/ | signoff configuration, locked limits, pending list; signoff/attempts: the records of attempts that rows carry as out_of_reach |
| tests/ | unit tests (tests/unit), CLI tests (tests/cli), inputs (tests/cases) |
