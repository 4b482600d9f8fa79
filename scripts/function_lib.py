#!/usr/bin/env python3
"""Function-only Liberty for the strip cells, one file per corner.

    python3 scripts/function_lib.py --config signoff/bexlay.toml --out-dir build/lib

writes build/lib/bexlay_CORNER.lib for every [[corner]] of the signoff
configuration, with its supply and temperature, for the cells of its
[library] cells.

Per cell it reads:
  cells/CELL.sp             the subcircuit .subckt CELL ... .ends: its ports
                            from the .subckt line (with + lines) and the
                            direction of each from every *.PININFO line inside it
  build/lef/CELL.lef        SIZE W BY H: the area
  build/extracted/CELL.spice  (signoff extract) .subckt CELL: the wiring
                            capacitance on each input pin, the sum of every
                            capacitor with one end on that net
Net names compare case-blind, as SPICE folds case (ngspice does).
signoff extract has no corner setting: every corner file carries the same
(typical) extraction, and its header says so (docs/liberty.md).
No timing, power or function yet: measured tables come with characterisation.

Each of these is an error (a message naming the file, exit 1, no Liberty):
a missing file or subcircuit; a port with no direction, a *.PININFO name that
is no port, a pin given two directions, a port given twice; a capacitor line
not understood (SPICE suffixes too) or whose value is nan, inf or negative; an
input pin whose capacitors are missing or add up to 0. A capacitor of 0 is
read: Magic writes couplings below its print resolution as 0, and they add
nothing. A capacitor with both ends on one net loads nothing and is not counted.
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

RAILS = {"VCC": "primary_power", "VEE": "primary_ground"}
DIRECTION = {"I": "input", "O": "output", "B": "inout"}


def fail(message):
    sys.stderr.write("function_lib: " + message + "\n")
    sys.exit(1)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def cards(path):
    """(line number, text) of each card of a SPICE file: + lines joined onto
    the card before them, blank lines dropped, comment lines (*) kept."""
    found = []
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("+"):
            if not found or found[-1][1].startswith("*"):
                fail(f"{path}:{number}: a + line with no card to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + text[1:].strip())
        else:
            found.append((number, text))
    return found


def subckt(path, cell):
    """The ports of .subckt CELL (names compare case-blind) and the cards
    directly inside it, up to its .ends."""
    body, ports, depth = [], None, 0
    for number, text in cards(path):
        words = text.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].casefold() == cell.casefold():
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word)
                depth = 1
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return ports, body
        elif depth == 1:
            body.append((number, text))
    if ports is None:
        fail(f"{path}: no .subckt {cell}")
    fail(f"{path}: .subckt {cell} has no .ends")


def pininfo(cell):
    """[(port, direction letter)] in the order of the .subckt line."""
    path = f"cells/{cell}.sp"
    ports, body = subckt(path, cell)
    if not ports:
        fail(f"{path}: .subckt {cell} has no ports")
    keys = {}
    for port in ports:
        if port.casefold() in keys:
            fail(f"{path}: .subckt {cell}: port {port} given twice (as {keys[port.casefold()]} too; SPICE folds case)")
        keys[port.casefold()] = port
    directions = {}
    lines = 0
    for number, text in body:
        if not text.upper().startswith("*.PININFO"):
            continue
        lines += 1
        for item in text.split()[1:]:
            name, _, d = item.partition(":")
            d = d.upper()
            if d not in DIRECTION:
                fail(f"{path}:{number}: pin {item}: direction is not I, O or B")
            key = name.casefold()
            if key not in keys:
                fail(f"{path}:{number}: *.PININFO name {name} is not a port of .subckt {cell}")
            if key in directions and directions[key] != d:
                fail(f"{path}:{number}: pin {name} has two directions, {directions[key]} and {d}")
            directions[key] = d
    if not lines:
        fail(f"{path}: .subckt {cell} has no *.PININFO line")
    for port in ports:
        if port.casefold() not in directions:
            fail(f"{path}: .subckt {cell}: port {port} has no direction in any *.PININFO line")
    return [(port, directions[port.casefold()]) for port in ports]


def area(cell):
    text = read(f"build/lef/{cell}.lef")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not m:
        fail(f"build/lef/{cell}.lef: no SIZE line")
    return float(m.group(1)) * float(m.group(2))


def pin_caps(cell, extracted):
    """Wiring capacitance (F) on each net of .subckt CELL, keyed case-blind."""
    path = Path(extracted) / f"{cell}.spice"
    caps = {}
    for number, text in subckt(path, cell)[1]:
        words = text.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            fail(f"{path}:{number}: capacitor line not understood: {text}")
        try:
            value = float(words[3])
        except ValueError:
            fail(f"{path}:{number}: capacitor line not understood: {text}")
        if not math.isfinite(value) or value < 0:
            fail(f"{path}:{number}: {words[0]}: {words[3]} is not a finite capacitance of 0 or more")
        a, b = words[1].casefold(), words[2].casefold()
        if a == b:
            continue
        for net in (a, b):
            caps[net] = caps.get(net, 0.0) + value
    return caps


def read_cells(a, cells):
    """Pins, area and pin capacitance of each cell, read once for all corners."""
    found = []
    for cell in cells:
        pins = pininfo(cell)
        caps = pin_caps(cell, a.extracted)
        loads = {}
        for pin, d in pins:
            if pin.upper() in RAILS or d == "O":
                continue
            total = caps.get(pin.casefold(), 0.0)
            if total <= 0:
                fail(f"{a.extracted}/{cell}.spice: no capacitance on pin {pin}")
            loads[pin] = total
        found.append((cell, area(cell), pins, loads))
    return found


def header(name, corner, vdd, temp, cap):
    """The comment at the head of a corner file: what it is, what made it,
    and which extraction its pin capacitance carries."""
    if cap == "typ":
        applied = f'This corner\'s cap = "{cap}" is the extraction\'s own.'
    else:
        applied = f'This corner\'s cap = "{cap}" is not applied to the pin capacitance.'
    return [
        f"/* {name}: function-only Liberty of the bexlay strip cells at corner {corner}",
        f"   ({vdd:g} V, {temp:g} C, cap {cap}).",
        "   Generated by scripts/function_lib.py from cells/*.sp (ports, *.PININFO), build/lef",
        "   (area) and build/extracted (pin capacitance); do not edit (refreshed by make views).",
        "   Pin capacitance: the sum of the capacitors on the pin's net in signoff's Magic",
        "   extraction (signoff extract). signoff extracts once, with no corner setting, in the",
        "   kit's nominal (typical) style, so every corner file carries the same figures.",
        f"   {applied} See docs/liberty.md.",
        "   No timing, power or function yet: measured tables come with characterisation. */",
    ]


def write_lib(corner, vdd, temp, cap, cells, path):
    name = f"bexlay_{corner}"
    out = header(name, corner, vdd, temp, cap)
    w = out.append
    w(f"library ({name}) {{")
    for line in ("delay_model : table_lookup;", 'time_unit : "1ns";', 'voltage_unit : "1V";',
                 'current_unit : "1uA";', 'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1nW";',
                 "capacitive_load_unit (1, pf);", "slew_lower_threshold_pct_rise : 20;",
                 "slew_upper_threshold_pct_rise : 80;", "slew_lower_threshold_pct_fall : 20;",
                 "slew_upper_threshold_pct_fall : 80;", "input_threshold_pct_rise : 50;",
                 "input_threshold_pct_fall : 50;", "output_threshold_pct_rise : 50;",
                 "output_threshold_pct_fall : 50;", "nom_process : 1;"):
        w("  " + line)
    w(f"  nom_voltage : {vdd:g};")
    w(f"  nom_temperature : {temp:g};")
    w(f"  operating_conditions ({corner}) {{")
    w("    process : 1;")
    w(f"    voltage : {vdd:g};")
    w(f"    temperature : {temp:g};")
    w("  }")
    w(f"  default_operating_conditions : {corner};")
    w(f"  voltage_map (VCC, {vdd:g});")
    w("  voltage_map (VEE, 0);")
    for cell, size, pins, loads in cells:
        w(f"  cell ({cell}) {{")
        w(f"    area : {size:.4f};")
        w("    dont_touch : true;")
        w("    dont_use : true;")
        for pin, d in pins:
            if pin.upper() in RAILS:
                w(f"    pg_pin ({pin}) {{")
                w(f"      voltage_name : {pin.upper()};")
                w(f"      pg_type : {RAILS[pin.upper()]};")
                w("    }")
        rail = {pin.upper(): pin for pin, d in pins if pin.upper() in RAILS}
        for pin, d in pins:
            if pin.upper() in RAILS:
                continue
            w(f"    pin ({pin}) {{")
            w(f"      direction : {DIRECTION[d]};")
            w(f"      related_power_pin : {rail.get('VCC', 'VCC')};")
            w(f"      related_ground_pin : {rail.get('VEE', 'VEE')};")
            if pin in loads:
                w(f"      capacitance : {loads[pin] * 1e12:.6f};")
            w("    }")
        w("  }")
    w("}")
    Path(path).write_text("\n".join(out) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--config", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--extracted", default="build/extracted")
    a = ap.parse_args()
    try:
        config = tomllib.loads(read(a.config))
    except tomllib.TOMLDecodeError as error:
        fail(f"{a.config}: {error}")
    corners = config.get("corner") or fail(f"{a.config}: no [[corner]]")
    names = config.get("library", {}).get("cells") or fail(f"{a.config}: no [library] cells")
    for c in corners:
        for key in ("name", "vdd", "temp"):
            if key not in c:
                fail(f"{a.config}: a [[corner]] has no {key}")
    cells = read_cells(a, names)
    Path(a.out_dir).mkdir(parents=True, exist_ok=True)
    for c in corners:
        write_lib(c["name"], float(c["vdd"]), float(c["temp"]), c.get("cap", "typ"), cells,
                  Path(a.out_dir) / f"bexlay_{c['name']}.lib")


main()
