# Rule probe

The rule probe checks the rule table that synth reads, rules/sg13g2.json,
against the kit's own DRC from both sides. It covers findings L3 and B3 of
the design review ("Review table", section "Design review").

## What it does

`scripts/rule_probe.py gen` draws two cells for each entry of the table with
`"drawable": true` (57 entries today). Both cells go into one GDS that is
made at test time (build/probe/probe.gds, not committed):

- `KEY_at` draws the entry's shape exactly at the table's value. It must
  draw no marker of the entry's rule.
- `KEY_past` draws it one grid step (5 nm) past that value: a narrower
  width, or a smaller space, enclosure or extension. It must draw the
  entry's marker.

The two cells of an entry differ only in the probed dimension. So a marker
of the entry's rule that the past-limit cell draws and the at-limit cell
does not can only come from that dimension.

Each shape is drawn in the smallest context in which the deck applies the
rule. The contexts were found by reading the deck lines that the entry's
`uses` names. Some examples:

- Gat.a1 gets an NFET with a substrate tie.
- Gat.a2 gets a PFET under pSD in NWell, with an NWell tie.
- Cnt.e and CntB.e get a contact on the gate poly above the Activ.
- Cnt.g1 and CntB.g1 get an abutted substrate tie.
- NW.b gets two NWells of one net, joined through ties and Metal1.
- pSD.f gets an abutted NWell tie.
- Cnt.b1 gets a 5 x 5 contact array; V1.b1 and Vn.b1 get 4 x 4 via arrays.
- M1.e, M1.f, Mn.e and Mn.f get a wide line with a long parallel run.
- Endcap and enclosure rules get a via or contact in a minimum line.

Context sizes are generous, so every other rule stays clean. Entries that
the deck runs once per layer (Mn.*, Vn.*, Mn.c, Vn.c, Vn.c1) get one copy of
the shape per layer. Each of the layer rules must then fire: M2.a to M5.a,
V2.b1 to V4.b1, and so on. A rule name with `*` in `uses` is expanded over
the entry's numbered layers.

Cells stand 5 um apart. probe_cells.json gives, for each entry, its key, its
deck rule names, both cell names and their boxes in the top cell. A box is
the cell's bounding box grown by 1 um. An entry that the probe cannot draw
appears there as "cannot draw: reason". That happens for a kind other than
width, space, enclosure or extension (no area entry is drawable today), a
value off the grid, or a key the probe has no context for.

A garbled drawable entry stops `gen` with exit 2 and a message naming the
entry. Garbled means a missing or non-numeric value, a layer that is not in
the table's `layers`, an unknown kind or unit, or a `drawable` flag that is
not true or false.

One run of the kit's run_drc.py judges all the cells. It runs both the main
deck and the maximal deck, with these options:

- `--no_density`
- `--mp=1`: one process, both decks in turn
- `--run_mode=flat`
- `--density_thr=2`: run_drc.py hands this number to every deck as
  KLayout's thread count

The run gets its own TMPDIR in build/probe.

`judge` reads the report database (KLayout's .lyrdb XML). It places each
marker in the top cell, following the report's cell references when a
marker sits in a child cell. It then gives the marker to the probe cell
whose box holds it, and matches it by rule name. The result goes to
build/probe/probe_report.txt, which holds:

- every drawable entry with both outcomes: at-limit clean or flagged,
  past-limit flagged or missed;
- every miss, by key;
- every marker of another rule in a probe cell;
- every marker in no probe cell.

A miss is one of three things: an entry that cannot be drawn, an at-limit
cell flagged by the entry's rule, or a past-limit cell without the entry's
marker (or without one of its layer rules' markers).

## How it is run

    make probe

`make probe` runs gen, then run_drc.py, then judge, all in build/probe. It
prints the time of the run_drc.py run. `make check` runs it through `own`.
The three steps can also be run by hand:

    python3 scripts/rule_probe.py gen --rules rules/sg13g2.json --out build/probe
    python3 scripts/rule_probe.py judge --cells build/probe/probe_cells.json \
        --lyrdb build/probe/drc/probe_probe_full.lyrdb --pending signoff/pending

Each miss has a row `probe:KEY` in signoff/pending, under the comment
"Rule probe misses". A listed miss does not fail the run. These do:

- a miss without its row (exit 1);
- a row whose entry now passes (exit 1);
- a crash;
- a run_drc.py run that did not reach its end, or a deck that did not
  complete;
- a missing or unreadable report database;
- a marker that cannot be parsed;
- a marker in a cell that the report does not place;
- a rule of the probe that the report does not hold.

Each of these exits 2, except the two marked exit 1.

tests/cli/test_rule_probe.sh (in `make cli`) tests the generator and the
judge. It needs no DRC run, and 31 cases pass:

- garbled entries;
- one entry of each kind the table has drawable entries of (width,
  space, enclosure, extension). Each is read back from the GDS with
  klayout.db: the at-limit cell measures exactly the table's value and the
  past-limit cell 5 nm less;
- judge on hand-written report databases: a marker in an at-limit cell,
  a past-limit cell without its marker, a marker of another rule, a marker
  outside all cells, a garbled or text marker, a missing or non-XML report
  and a report without one of the rules;
- the pending rows.

## Run time

Flat mode is used because deep mode was slow on the probe's 114 small
cells. The first run, in deep mode, took 97 s on 2 cores: the maximal deck
alone took 69.4 s. The flat run took 6.8 s in the maximal deck. Both runs
were judged, and their reports hold the same outcome for every entry.

The run named here is `make probe` at commit 24113ba on branch probe. It
used KLayout 0.30.8 (the binary that run_drc.py starts) and the kit at
/opt/pdk/ihp-sg13g2.

| where | run_drc.py | whole probe |
|---|---|---|
| 8-core machine, 2 KLayout threads | 29.7 s | 29.8 s |
| `taskset -c 2,3` (2 cores) | 29.4 s | 29.5 s |

Inside those times, the main deck took 12.9 s and the maximal deck 6.8 s.
The rest is three KLayout start-ups: the version check and the two decks.

The probe's budget is 2 min on 8 cores and 3 min on 2 cores.

## Outcome of that run

57 drawable entries were drawn. 55 passed both ways and there are 2 misses.

Every at-limit cell drew no marker of any rule.

Five past-limit cells also drew another rule's marker. In each case the
other rule is broken by the same narrowed dimension:

- Gat_a1_past and Gat_a2_past: Gat.a, because the gate poly is narrower
  than 0.13 um along its whole length.
- M1_c_past: Cnt.h and M1.c1, because the contact sticks out of Metal1.
- V1_c_past: V1.c1, whose check includes enclosure below 0.01 um.
- Vn_c_past: V2.c1, V3.c1 and V4.c1, whose checks include enclosure below
  0.005 um.

No marker fell outside the probe cells.

The misses are both in the kit's maximal deck, and both are on the
past-limit side:

- **probe:Cnt_b1** (Cnt.b1, 0.20 um). A 5 x 5 contact array spaced
  0.195 um in x and 0.18 um in y draws no Cnt.b1 marker. The deck merges
  the contacts by sizing them 0.20/2 - 0.005 um, so it flags a space of
  0.19 um but not 0.195 um. A second probe run, with the table's value set
  to 195 nm, confirmed this: its 0.19 um cell was flagged.
- **probe:CntB_g1** (CntB.g1, 0.09 um). pSD 0.085 um from a ContBar on
  nSD-Activ draws no CntB.g1 marker. The deck runs this separation with
  `max_angle: 0, include_max_angle: true`, which is an angle limit of
  1e-6 degree. Under that limit KLayout checks no pair of parallel edges,
  so this line draws nothing on Manhattan shapes. The same drawing with a
  square contact draws Cnt.g1 (main deck). A second probe run with the
  value set to 15 nm drew no CntB.g1 marker at 0.010 um either. A
  two-box separation at angle limit 90 and at 1e-6 in KLayout 0.30.8 gave
  1 and 0 edge pairs.

## What the probe does not do

- It does not draw area entries: none is drawable today. A drawable area
  entry would be listed as "cannot draw".
- It checks only the minimum side of each limit. It does not check the
  "max." side of Cnt.a, CntB.a, V1.a and Vn.a, which are exact sizes.
- It probes the table's value. The main deck reads its numbers from the
  kit's tech JSON, and the maximal deck writes them inline. Where either
  differs from the table, the difference shows as a miss. There is none
  today.
