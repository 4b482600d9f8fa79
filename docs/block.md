# The routed block: blocks/strips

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
9.11 px/um. Two runs on the same GDS gave the same bytes.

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
