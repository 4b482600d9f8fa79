#!/usr/bin/env python3
"""Stream a routed strip block to GDS with KLayout (architecture section 7,
"Routed block"; docs/block.md).

    python3 scripts/block/stream.py --def build/block/strips.def \
        --tech-lef TECH.lef --lef lef/a.lef ... --gds build/gds/a.gds ... \
        --out build/block/strips.gds

KLayout's LEF/DEF reader reads the routed DEF with the kit's stream layer
map (sg13g2.map of the kit's KLayout technology: wires, special wires, vias
and pins on datatype 0 and 2, pin names on datatype 25). Each cell of the
block is the cell's own GDS (build/gds/CELL.gds), taken in whole by the
reader for the macro of that name (FOREIGN in the cell's LEF). The block's
pin names are written twice, on the pin layer's text datatype (25, the
kit's KLayout LVS reads it) and on its pin datatype (2, where the cells
carry theirs and where Magic reads a port).

Fails (exit 1) on a missing input, a DEF cell with no GDS, a GDS that
does not hold the cell it is named for, or a top cell that is not the
DEF's design.
"""
import argparse
import os
import sys

import klayout.db as db


def fail(msg):
    print(f"stream.py: {msg}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--def", dest="def_file", required=True)
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--gds", nargs="+", required=True)
    ap.add_argument("--map", required=True, help="the kit's stream layer map")
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)

    for f in [a.def_file, a.tech_lef, a.map] + a.lef + a.gds:
        if not os.path.isfile(f):
            fail(f"missing input {f}")

    macros = []
    for g in a.gds:
        ly = db.Layout()
        ly.read(g)
        name = os.path.splitext(os.path.basename(g))[0]
        if ly.cell(name) is None:
            fail(f"{g} holds no cell {name}")
        macros.append(ly)

    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.map_file = os.path.abspath(a.map)
    cfg.lef_files = [os.path.abspath(f) for f in [a.tech_lef] + a.lef]
    cfg.read_lef_with_def = False
    cfg.macro_layouts = macros
    # 2: every macro from its layout (macro_layouts), never LEF geometry.
    cfg.macro_resolution_mode = 2
    cfg.produce_blockages = False
    cfg.produce_labels = True
    cfg.produce_pins = True
    cfg.dbu = 0.001
    layout = db.Layout()
    layout.read(a.def_file, opts)

    top = layout.cell(a.top)
    if top is None:
        fail(f"the DEF made no top cell {a.top}")
    tops = [c.name for c in layout.top_cells()]
    if tops != [a.top]:
        fail(f"top cells {tops}, expected only {a.top}")

    # Every instantiated cell must carry its GDS's shapes (a macro that fell
    # back to LEF geometry or to an empty cell would be caught by LVS only).
    names = {os.path.splitext(os.path.basename(g))[0] for g in a.gds}
    used = set()
    for inst in top.each_inst():
        c = inst.cell
        if c.name.startswith(cfg.via_cellname_prefix):
            continue
        used.add(c.name)
    for n in sorted(used):
        if n not in names:
            fail(f"the DEF places {n}, which no --gds gives")
        if layout.cell(n).is_empty():
            fail(f"cell {n} is empty in the streamed block")

    # Pin names on the pin datatype as well.
    added = 0
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != 25:
            continue
        pin_li = layout.layer(info.layer, 2)
        for s in top.shapes(li).each(db.Shapes.STexts):
            top.shapes(pin_li).insert(s.text)
            added += 1

    layout.write(a.out)
    print(f"stream.py: {a.out}: top {a.top}, {len(used)} cell kinds, {added} pin names also on datatype 2")


if __name__ == "__main__":
    main()
