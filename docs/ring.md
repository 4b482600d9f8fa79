# Guard-ring check

`bexlay ring CELL.gds --frame frames/tall.json --netlist cells/CELL.sp [--cell NAME]`
judges the ptap1 guard ring around every npn13G2 of a finished cell. It is
one of the project's own checks: `make ring` runs it on every built cell,
and `make own` (so `make check`) runs `make ring`. It is no part of the
sign-off.

## What it judges

The GDS is read with the project's own reader and the cell (the file's
stem, or `--cell`) is flattened through its references. Layers read:
TRANS 26/0, Activ 1/0, pSD 14/0, Metal1 8/0, Cont 6/0, and texts on
Metal1 pin 8/2 (where the synthesiser writes its labels) and Metal1 text
8/25 (the kit LVS deck's Metal1 labels). No other layer is read.

1. **Count.** One connected piece of TRANS (shapes that overlap or touch)
   is one HBT. The number of pieces must equal the number of npn13G2 in the
   netlist's `.subckt CELL`, counted through subckt calls and times `m`.
   Any mismatch fails, a netlist with an HBT and a GDS with none too.
2. **Closed ring of width w.** The ring band is G = Activ AND pSD AND
   Metal1. w is the frame's `ring.activ_width` (500 nm). Around each HBT
   (T, the bounding box of its TRANS piece), the zone T grown by 2 um is
   rastered at the 5 nm grid; a pixel is in G when G covers it wholly. An
   anchor is a pixel where a w x w square centred on it lies inside G
   (summed-area table). The pixels that are no anchors are flooded
   (4-connected) from the pixel of T's centre. If the flood reaches the
   zone's border the ring is OPEN; if not, G holds a closed loop of w x w
   squares, so the ring is closed and at least w wide all around.
3. **Where it is open.** The expected band B is T grown by o to o + w,
   o = the frame's `ring.psd_overhang` (200 nm): the npn13G2 PCell draws
   its pSD ring's inner edge on TRANS and its ring Activ 0.20 um further
   out. O is the pixels that some w x w square inside G covers. The report
   gives the bounding box of the first piece (lowest y, then lowest x) of
   B minus O that the flood passes through. A gap of one grid step gives the
   slit across the band; a place one grid step narrower than w gives the
   band across the narrow place's length. (If the flood reached the border
   without passing B minus O, the box of its pixels on the border would be
   given; no drawing tried here did that.)
4. **Contacts.** The loop is the anchors (8-connected pieces) that touch
   the flood, and Q the pixels their squares cover. A Cont counts when all
   its pixels (rounded outward) lie in Q, on side L if it lies left of T and
   within T's y span, R right of it, B below and T above within T's x span.
   Each side needs one Cont at least. A Cont on a side shared by two HBTs
   counts for both.
5. **Net.** Every Metal1 piece (flattened 8/0, touching or overlapping
   shapes) that holds part of the loop must hold a text of the frame's
   `ring.net` (VEE) and no text of another name (VEE and VCC on one piece is
   a short and fails).

Output: one line per HBT, left to right, then the verdict:

    ring: tring HBT 1 at (3.150, 7.355) um (TRANS centre): closed, width >= 0.500 um, contacts L11 R11 B10 T10, on VEE
    ring: tring HBT 1 at (3.150, 7.355) um (TRANS centre): OPEN: gap or narrow place at (5.800, 7.000)-(6.300, 7.005) um
    ring: tring PASS (1 HBTs)
    ring: tring FAIL (ring open at HBT 1)
    ring: bias PASS (0 HBTs): no npn13G2 in the netlist and no TRANS (26/0) in the GDS

Exit 0 on PASS, 1 on FAIL, 2 when the check cannot run: a missing or
garbled GDS, frame or netlist, a missing cell or `.subckt`, a missing
option. A run that cannot judge prints `bexlay ring: cannot judge: ...` and
never a pass.

## Limits: what it does not judge

- No rule of the kit's DRC (spacing, enclosures, Cont size, LU.a distance
  to a tie). That is the sign-off's job.
- The ring's position: any closed loop of G around the TRANS centre within
  2 um of TRANS passes; the expected band is used only to locate an opening.
- The ring width is judged against the frame's Activ width only
  (`ring.activ_width`, 500 nm). G needs Metal1 over the whole 0.50 um ring,
  so the frame's `ring.metal1_width` is 500 nm too (it was 400 nm before
  cmux2_x1; docs/frame.md).
- Contacts are counted, not spaced: one Cont per side passes.
- The net is judged by texts on Metal1 (8/2, 8/25) reached through Metal1
  alone; a ring joined to VEE only through Via1 and Metal2 fails. Texts on
  other layers are not read.
- Shapes off the 5 nm grid are read conservatively (a pixel only partly in
  G is not in G). The npn13G2's 45-degree shapes (1/20, 7/21) are not read.
- A TRANS piece whose centre lies in G (G over the HBT) is reported OPEN
  with no enclosure.
- Nothing about the HBT itself (emitter size, Nx) beyond its TRANS piece.

## Tests

- tests/unit/test_ring.cpp (`unit_tests "[ring]"`, 15 cases, 274 assertions
  in the run of this commit): small drawings made in memory, the Nx=1 TRANS
  box at PCell origin (3.15, 7.13) um with a 0.50 um ring. A ring exactly w
  wide passes; one step wider and 0.50 um wider pass; one grid step
  narrower (Metal1 notched on the inner or outer edge of the right, left,
  lower and upper side, and Activ notched on the right) fails, located on
  that side; a one-step gap on each of the four sides (and one in pSD only)
  fails, located on that side; with two gaps the lower (then the left) is
  reported, in both drawing orders; two HBTs sharing one side pass, and one
  open HBT of two fails in either position; each side without Cont fails,
  naming the side, and a Cont one step out of the band or past T's span does
  not count; a ring labelled VCC beside a VEE rail fails, joined by a strap
  passes, a strap one step short fails, VEE and VCC on one ring fails; the
  count in both directions; TRANS pieces touching are one HBT, one step
  apart two; a missing GDS, a truncated GDS, a text file as GDS, an empty
  file, a missing cell, a missing or garbled frame or netlist, missing
  options: each exit 2. One case (tag [klayout]) exports the kit's
  npn13G2 Nx=1 PCell through scripts/klayout_run.sh, SREFs it twice at
  pitch 5.80 um with a drawn Metal1 ring, Cont and a VEE label: passes; no
  Metal1, a one-step gap on the second HBT's upper side (located there) and
  a VCC label fail.
- tests/cli/test_ring.sh (in `make cli`, 14 cases in the run of this
  commit): the built cells bias and ringend pass with `(0 HBTs)`;
  tests/cases/ring/garbled.gds (a text file, no GDSII stream), a truncated
  copy of the built bias GDS, an empty file, a missing GDS, netlist, frame
  or cell and missing options exit 2; tests/cases/ring/bias_npn.sp (the bias
  netlist with one npn13G2 more) against the built bias fails on the count.
- No cell of the library holds an HBT yet (the synthesiser does not draw
  npn13G2 in this commit), so `make ring` has judged only bias and ringend.
