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
  the cell's Verilog model  where the configuration names one ([[cell]] or
                            [library] verilog, {cell} filled in): module CELL
                            must have the netlist's ports, in its order, with
                            the same directions (input I, output O, inout B);
                            each `assign OUT = EXPR;` gives output OUT its
                            Liberty function. EXPR holds input names, ~ ! & |
                            ^ ( ) and c ? a : b, which is written
                            (c & a) | (!c & b). An output with no assign
                            gets no function (bias's analog BIAS).
Net names compare case-blind, as SPICE folds case (ngspice does); the
Liberty spells each pin as the netlist does.
signoff extract has no corner setting: every corner file carries the same
(typical) extraction, and its header says so (docs/liberty.md).
--no-layout CELL (repeatable) leaves out the area and pin capacitance of a
cell that has no layout yet, and the header says so; it is for scratch
Liberty in build/ (the schematic logic run, docs/cells/cmux2_x1.md), never
for lib/.
No timing or power yet: measured tables come with characterisation.

Each of these is an error (a message naming the file, exit 1, no Liberty):
a missing file or subcircuit; a port with no direction, a *.PININFO name that
is no port, a pin given two directions, a port given twice; a capacitor line
not understood (SPICE suffixes too) or whose value is nan, inf or negative; an
input pin whose capacitors are missing or add up to 0; in the Verilog model,
no module CELL, ports or directions other than the netlist's, a statement or
expression not understood, an assign to no output or to one output twice, a
name in an expression that is no input; a --no-layout cell that is not among
the cells. A capacitor of 0 is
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


VERILOG_DIRECTION = {"input": "I", "output": "O", "inout": "B"}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_$]*)|([~!&|^?:()]))")


def expression(text, where, inputs):
    """The Liberty form of a Verilog expression over the names in inputs
    ({casefolded name: netlist spelling})."""
    tokens, at = [], 0
    text = text.strip()
    while at < len(text):
        m = TOKEN.match(text, at)
        if not m or m.end() == at:
            fail(f"{where}: expression not understood at '{text[at:].strip()[:30]}'")
        tokens.append(m.group(1) or m.group(2))
        at = m.end()
        while at < len(text) and text[at].isspace():
            at += 1
    if not tokens:
        fail(f"{where}: empty expression")
    pos = [0]

    def peek():
        return tokens[pos[0]] if pos[0] < len(tokens) else None

    def take(want=None):
        token = peek()
        if token is None or (want is not None and token != want):
            fail(f"{where}: expression not understood: expected {want or 'more'} in '{text}'")
        pos[0] += 1
        return token

    def primary():
        token = take()
        if token in ("~", "!"):
            inner = primary()
            return "!" + inner
        if token == "(":
            inner = ternary()  # a compound part comes back in its own parentheses
            take(")")
            return inner
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            key = token.casefold()
            if key not in inputs:
                fail(f"{where}: {token} in the expression is no input of the module")
            return inputs[key]
        fail(f"{where}: expression not understood at '{token}' in '{text}'")

    def chain(operator, lower):
        def parse():
            parts = [lower()]
            while peek() == operator:
                take()
                parts.append(lower())
            return parts[0] if len(parts) == 1 else "(" + f" {operator} ".join(parts) + ")"
        return parse

    conjunction = chain("&", primary)
    exclusive = chain("^", conjunction)
    disjunction = chain("|", exclusive)

    def ternary():
        condition = disjunction()
        if peek() != "?":
            return condition
        take("?")
        then = ternary()
        take(":")
        otherwise = ternary()
        return f"(({condition} & {then}) | (!{condition} & {otherwise}))"

    result = ternary()
    if peek() is not None:
        fail(f"{where}: expression not understood at '{peek()}' in '{text}'")
    while result.startswith("(") and result.endswith(")") and balanced(result[1:-1]):
        result = result[1:-1]
    return result


def balanced(text):
    depth = 0
    for char in text:
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            return False
    return depth == 0


def verilog_functions(path, cell, pins):
    """{output pin: Liberty function} from the assign statements of module
    CELL in the Verilog file; its ports and directions must be the netlist's."""
    text = read(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)", text)
    if cell not in modules:
        fail(f"{path}: no module {cell}")
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        fail(f"{path}: module {cell} not understood (module NAME (ports); ... endmodule)")
    ports = [word.strip() for word in m.group(1).split(",")]
    wanted = [pin for pin, _ in pins]
    if [p.casefold() for p in ports] != [p.casefold() for p in wanted]:
        fail(f"{path}: module {cell} has the ports {' '.join(ports)}; the netlist has {' '.join(wanted)}")
    spelling = {pin.casefold(): pin for pin in wanted}
    netlist_direction = {pin.casefold(): d for pin, d in pins}
    directions, assigns = {}, {}
    for statement in m.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        words = statement.split(" ", 1)
        if words[0] in VERILOG_DIRECTION and len(words) == 2:
            for name in words[1].split(","):
                name = name.strip()
                key = name.casefold()
                if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
                    fail(f"{path}: module {cell}: declaration not understood: {statement}")
                if key not in spelling:
                    fail(f"{path}: module {cell}: {name} is declared but is no port")
                if key in directions:
                    fail(f"{path}: module {cell}: {name} declared twice")
                directions[key] = VERILOG_DIRECTION[words[0]]
            continue
        a = re.fullmatch(r"assign\s+([A-Za-z_][A-Za-z0-9_$]*)\s*=\s*(.+)", statement)
        if not a:
            fail(f"{path}: module {cell}: statement not understood: {statement}")
        key = a.group(1).casefold()
        if key in assigns:
            fail(f"{path}: module {cell}: {a.group(1)} assigned twice")
        assigns[key] = (a.group(1), a.group(2))
    for key, pin in spelling.items():
        if key not in directions:
            fail(f"{path}: module {cell}: port {pin} has no direction")
        if directions[key] != netlist_direction[key]:
            fail(f"{path}: module {cell}: port {pin} is {directions[key]} here and {netlist_direction[key]} in the netlist's *.PININFO")
    inputs = {key: spelling[key] for key, d in directions.items() if d == "I"}
    functions = {}
    for key, (name, text) in assigns.items():
        if directions.get(key) != "O":
            fail(f"{path}: module {cell}: assign to {name}, which is no output")
        functions[spelling[key]] = expression(text, f"{path}: module {cell}: assign {name}", inputs)
    return functions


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


def verilog_path(config, cell):
    """The cell's Verilog model as the configuration names it ([[cell]]
    verilog, else [library] verilog, {cell} filled in), or None."""
    pattern = config.get("library", {}).get("verilog")
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "verilog" in entry:
            pattern = entry["verilog"]
    if pattern is None or pattern == "":
        return None
    if not isinstance(pattern, str):
        fail(f"the verilog setting of {cell} is not one path")
    return pattern.replace("{cell}", cell)


def read_cells(a, config, cells):
    """Pins, area, pin capacitance and output functions of each cell, read
    once for all corners. A --no-layout cell has no area and no capacitance."""
    found = []
    for cell in cells:
        pins = pininfo(cell)
        path = verilog_path(config, cell)
        functions = verilog_functions(path, cell, pins) if path else {}
        if cell in a.no_layout:
            found.append((cell, None, pins, {}, functions))
            continue
        caps = pin_caps(cell, a.extracted)
        loads = {}
        for pin, d in pins:
            if pin.upper() in RAILS or d == "O":
                continue
            total = caps.get(pin.casefold(), 0.0)
            if total <= 0:
                fail(f"{a.extracted}/{cell}.spice: no capacitance on pin {pin}")
            loads[pin] = total
        found.append((cell, area(cell), pins, loads, functions))
    return found


def header(name, corner, vdd, temp, cap, no_layout):
    """The comment at the head of a corner file: what it is, what made it,
    and which extraction its pin capacitance carries."""
    if cap == "typ":
        applied = f'This corner\'s cap = "{cap}" is the extraction\'s own.'
    else:
        applied = f'This corner\'s cap = "{cap}" is not applied to the pin capacitance.'
    lines = [
        f"/* {name}: function-only Liberty of the bexlay strip cells at corner {corner}",
        f"   ({vdd:g} V, {temp:g} C, cap {cap}).",
        "   Generated by scripts/function_lib.py from cells/*.sp (ports, *.PININFO), build/lef",
        "   (area), build/extracted (pin capacitance) and verilog/*.v (each output's function,",
        "   from its assign); do not edit (refreshed by make views).",
        "   Pin capacitance: the sum of the capacitors on the pin's net in signoff's Magic",
        "   extraction (signoff extract). signoff extracts once, with no corner setting, in the",
        "   kit's nominal (typical) style, so every corner file carries the same figures.",
        f"   {applied} See docs/liberty.md.",
    ]
    if no_layout:
        lines.append(f"   No layout yet, so no area and no pin capacitance: {', '.join(no_layout)}.")
    lines.append("   No timing or power yet: measured tables come with characterisation. */")
    return lines


def write_lib(corner, vdd, temp, cap, cells, path):
    name = f"bexlay_{corner}"
    out = header(name, corner, vdd, temp, cap, [cell for cell, size, *_ in cells if size is None])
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
    for cell, size, pins, loads, functions in cells:
        w(f"  cell ({cell}) {{")
        if size is not None:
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
            if pin in functions:
                w(f'      function : "{functions[pin]}";')
            w("    }")
        w("  }")
    w("}")
    Path(path).write_text("\n".join(out) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--config", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--no-layout", action="append", default=[], metavar="CELL",
                    help="a cell with no layout yet: no area, no pin capacitance (scratch Liberty only)")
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
    for cell in a.no_layout:
        if cell not in names:
            fail(f"--no-layout {cell}: no such cell in [library] cells of {a.config}")
    cells = read_cells(a, config, names)
    Path(a.out_dir).mkdir(parents=True, exist_ok=True)
    for c in corners:
        write_lib(c["name"], float(c["vdd"]), float(c["temp"]), c.get("cap", "typ"), cells,
                  Path(a.out_dir) / f"bexlay_{c['name']}.lib")


main()
