#!/usr/bin/env python3
"""A scratch signoff configuration that runs logic on schematics alone.

    python3 scripts/schematic_config.py --config signoff/bexlay.toml \\
        --cells CELLS.toml --lib-dir build/schematic_logic/lib \\
        --out build/schematic_logic/bexlay_schematic.toml

Why: in a configuration of kind "cells" signoff simulates each cell's
extraction, so logic needs a layout (`cmux2_x1 has no layout: set it in
[library] or its [[cell]]`); in kind "models" it simulates the schematic
unless a cell sets layout, extracted, parasitics or netlist ('signoff help
models'). So the scratch configuration is of kind "models", and its logic
runs on build/xschem/CELL.spice before the layout exists.

It writes, into --out:
  kind = "models", the kit of --config;
  [library] cells: the cells of the [[cell]] entries of --cells (those that
    logic judges), with schematic = "build/xschem/{cell}.spice" and
    verilog = "verilog/{cell}.v";
  every [[corner]] of --config, with lib = [LIB-DIR/bexlay_CORNER.lib]
    (scripts/function_lib.py --config OUT --out-dir LIB-DIR writes them);
  one [[cell]] with only a name for each cell of the [library] cells of
    --config (bias, ringend), so that signoff includes its schematic
    netlist in a fixture (cmux2_x1's bias cell) and in a bench (the
    headroom strips); it is in no Liberty, so logic does not judge it (a
    note says so);
  every [[bench]] of --config, so that `signoff sim OUT BENCH` runs the
    library's benches with the held-apart cells in them (the headroom
    bench with cmux2_x1);
  the text of --cells as it stands.
The [[corner]] and [[bench]] keys are copied as they are; a value that is
no string, number, boolean, list of strings or table of numbers (params)
fails.

Fails (a message, exit 1, nothing written) on: a missing or unreadable
file, TOML that does not parse, no [[corner]] in --config, a corner with no
name, no kit in --config or its include, --cells with no [[cell]] entry or
an entry with no name, a cell named twice or already in [library] cells, a
key of --cells other than [[cell]].
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path


def fail(message):
    sys.stderr.write("schematic_config: " + message + "\n")
    sys.exit(1)


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")


def value(item, where):
    """TOML text of a string, number, list of strings or table of numbers."""
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, list) and all(isinstance(part, str) for part in item):
        return "[" + ", ".join(value(part, where) for part in item) + "]"
    if isinstance(item, dict) and all(isinstance(part, (int, float)) and not isinstance(part, bool) for part in item.values()):
        return "{ " + ", ".join(f"{key} = {value(part, where)}" for key, part in item.items()) + " }"
    fail(f"{where}: a value of a kind not copied: {item!r}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--config", required=True, help="the library's configuration (signoff/bexlay.toml)")
    ap.add_argument("--cells", required=True, help="TOML holding only [[cell]] entries held apart from the configuration")
    ap.add_argument("--lib-dir", required=True, help="where scripts/function_lib.py writes the scratch Liberty")
    ap.add_argument("--out", required=True, help="the scratch configuration to write")
    a = ap.parse_args()

    _, config = load(a.config)
    cells_text, cells = load(a.cells)
    if set(cells) != {"cell"}:
        fail(f"{a.cells}: holds {', '.join(sorted(set(cells) - {'cell'})) or 'no [[cell]]'}; only [[cell]] entries are read")
    entries = cells["cell"]
    if not isinstance(entries, list) or not entries:
        fail(f"{a.cells}: no [[cell]] entry")
    names = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            fail(f"{a.cells}: a [[cell]] with no name")
        if name in names:
            fail(f"{a.cells}: {name} named twice")
        names.append(name)
    corners = config.get("corner")
    if not isinstance(corners, list) or not corners:
        fail(f"{a.config}: no [[corner]]")
    kit = config.get("kit")
    if kit is None:
        _, limits = load(config["include"]) if isinstance(config.get("include"), str) else (None, {})
        kit = limits.get("kit")
    if not isinstance(kit, str):
        fail(f"{a.config}: no kit, in it or in its include")
    library = config.get("library", {}).get("cells", [])
    if not isinstance(library, list) or not all(isinstance(cell, str) for cell in library):
        fail(f"{a.config}: [library] cells is not a list of names")
    for name in names:
        if name in library:
            fail(f"{a.cells}: {name} is in [library] cells of {a.config} already")

    lib_dir = a.lib_dir.rstrip("/")
    out = [
        f"# Scratch configuration, generated by scripts/schematic_config.py from {a.config}",
        f"# and {a.cells}; do not edit. Kind models, so that logic runs on the",
        "# schematic netlists (build/xschem) before any layout exists.",
        'kind = "models"',
        f"kit = {value(kit, a.config)}",
        "",
        "[library]",
        f"cells = {value(names, a.cells)}",
        'schematic = "build/xschem/{cell}.spice"',
        'verilog = "verilog/{cell}.v"',
    ]
    for corner in corners:
        name = corner.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            fail(f"{a.config}: a [[corner]] with no usable name")
        out += ["", "[[corner]]"]
        for key, item in corner.items():
            if key == "lib":
                continue
            out.append(f"{key} = {value(item, f'{a.config}: corner {name}, {key}')}")
        out.append(f'lib = ["{lib_dir}/bexlay_{name}.lib"]')
    for other in library:
        out += ["", f"# {other}: a cell of {a.config}; its schematic serves fixtures and benches; in no Liberty.",
                "[[cell]]", f"name = {value(other, a.config)}"]
    for bench in config.get("bench", []):
        out += ["", "[[bench]]"]
        where = f"{a.config}: bench {bench.get('name')}"
        for key, item in bench.items():
            out.append(f"{key} = {value(item, where + ', ' + key)}")
    out += ["", f"# {a.cells}, as it stands:", cells_text.rstrip(), ""]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(out))


main()
