#!/usr/bin/env python3
"""Liberty for the strip cells, one file per corner.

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
                            gets no function (bias's analog BIAS). A specify
                            block (path delays) is passed over.
  lib/char/CELL.json        where it exists (--char-dir): the data file of
                            scripts/characterise.py, measured in ngspice on
                            build/extracted/CELL.spice: the capacitance and
                            internal power of the inputs of the [[cell]]'s
                            legal pairs, a timing and an internal_power group
                            for each arc (delay and transition tables over
                            input slew and output load), max_capacitance (the
                            last load), leakage_power of each vector and
                            cell_leakage_power. The arcs must be those that
                            required_arcs gives for the function and the
                            legal pairs (signoff's liberty check asks for
                            them): an input that moves an output both ways
                            (a mux's select) has one arc per sense, each with
                            its when.
Net names compare case-blind, as SPICE folds case (ngspice does); the
Liberty spells each pin as the netlist does.
signoff extract has no corner setting: every corner file carries the same
(typical) extraction, and its header says so (docs/liberty.md).
--no-layout CELL (repeatable) leaves out the area and pin capacitance of a
cell that has no layout yet, and the header says so; it is for scratch
Liberty in build/ (the schematic logic run, docs/cells/cmux2_x1.md), never
for lib/.
Cells with no data file get no timing or power.

Each of these is an error (a message naming the file, exit 1, no Liberty):
a missing file or subcircuit; a port with no direction, a *.PININFO name that
is no port, a pin given two directions, a port given twice; a capacitor line
not understood (SPICE suffixes too) or whose value is nan, inf or negative; an
input pin whose capacitors are missing or add up to 0; in the Verilog model,
no module CELL, ports or directions other than the netlist's, a statement or
expression not understood, an assign to no output or to one output twice, a
name in an expression that is no input; a --no-layout cell that is not among
the cells; in a data file: not JSON, another cell's or format, a netlist
hash (sha256 of its device and parasitic lines, the cell's and each fixture
cell's) that does not match build/extracted (run make characterise), a
missing corner or one measured at another vdd or temperature, a missing
arc or one the function does not have, a table not of the grid's shape or
holding a value that is not finite, a transition of 0 or less, a delay
before its input's edge begins (below -slew / 1.2), an input of a pair with
no capacitance or power, leakage not given for every vector once. A
--no-layout cell's data file is not read. A capacitor of 0 is
read: Magic writes couplings below its print resolution as 0, and they add
nothing. A capacitor with both ends on one net loads nothing and is not counted.
"""
import argparse
import hashlib
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

RAILS = {"VCC": "primary_power", "VEE": "primary_ground"}
DIRECTION = {"I": "input", "O": "output", "B": "inout"}


PROG = "function_lib"  # the name that starts each error message (characterise.py sets its own)


def fail(message):
    sys.stderr.write(PROG + ": " + message + "\n")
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
    CELL in the Verilog file; its ports and directions must be the netlist's.
    A three-state output's function is its value when enabled."""
    return verilog_views(path, cell, pins)[0]


HIGH_Z = re.compile(r"1'b[zZ]")


def three_state_parts(text, where):
    """(enable, value) of `ENABLE ? VALUE : 1'bz` or (its negation) of
    `ENABLE ? 1'bz : VALUE`; None when the text holds no 1'bz. Any other
    place of 1'bz is not understood."""
    if not HIGH_Z.search(text):
        return None
    m = re.fullmatch(r"(.+?)\?\s*(.+?)\s*:\s*1'b[zZ]\s*", text)
    if m and not HIGH_Z.search(m.group(1) + m.group(2)):
        return m.group(1), m.group(2), False
    m = re.fullmatch(r"(.+?)\?\s*1'b[zZ]\s*:\s*(.+?)\s*", text)
    if m and not HIGH_Z.search(m.group(1) + m.group(2)):
        return m.group(1), m.group(2), True
    fail(f"{where}: 1'bz is understood only as ENABLE ? VALUE : 1'bz or ENABLE ? 1'bz : VALUE, not in '{text}'")


def negate(function):
    """Liberty negation of a function, in parentheses unless it is one name."""
    if re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_$]*", function):
        return function[1:] if function.startswith("!") else "!" + function
    return f"!({function})"


def verilog_views(path, cell, pins):
    """({output pin: Liberty function}, {output pin: Liberty three_state})
    from the assign statements of module CELL. `assign Y = EN ? A : 1'bz;`
    gives Y the function A and the three_state !EN (the state in which Y is
    high-impedance); `EN ? 1'bz : A` gives the three_state EN."""
    text = read(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", " ", text, flags=re.S)  # path delays: no function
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
    functions, three_state = {}, {}
    for key, (name, text) in assigns.items():
        if directions.get(key) != "O":
            fail(f"{path}: module {cell}: assign to {name}, which is no output")
        where = f"{path}: module {cell}: assign {name}"
        parts = three_state_parts(text, where)
        if parts is None:
            functions[spelling[key]] = expression(text, where, inputs)
            continue
        enable, value, inverted = parts
        condition = expression(enable, where, inputs)
        functions[spelling[key]] = expression(value, where, inputs)
        three_state[spelling[key]] = condition if inverted else negate(condition)
    return functions, three_state


# ---------------------------------------------------------------------------
# Shared with scripts/characterise.py: the differential pairs of a cell, its
# functions as truth tables, the timing arcs that signoff's liberty check asks
# for, and the hash of a netlist.

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
PAIR = re.compile(r"\(\s*(" + NAME + r")\s*\^\s*(" + NAME + r")\s*\)")


def cell_entry(config, cell):
    """The [[cell]] table of CELL in the configuration, or {}."""
    return next((entry for entry in config.get("cell", []) if entry.get("name") == cell), {})


def legal_pairs(legal, where):
    """[(head, complement)] from a legal expression written as
    (A ^ A_N) & (B ^ B_N) & ...: each pair carries one value, the head high
    for 1. Any other form is refused."""
    if not isinstance(legal, str):
        fail(f"{where}: legal is not a string")
    pairs = PAIR.findall(legal)
    rest = PAIR.sub("", legal).replace("&", "").strip()
    if not pairs or rest:
        fail(f"{where}: legal = {legal!r} is not read: it must be pairs (X ^ X_N) joined by &")
    names = [name.casefold() for pair in pairs for name in pair]
    if len(set(names)) != len(names):
        fail(f"{where}: legal = {legal!r} names a pin twice")
    return pairs


def names_in(function):
    return sorted(set(re.findall(NAME, function)))


def evaluate(function, levels):
    """0 or 1: a Liberty function (! & ^ | and parentheses, as this script
    writes them; ! binds first, then &, then ^, then |) at the given levels."""
    tokens = re.findall(NAME + r"|[!&|^()]|\S", function)
    pos = [0]

    def peek():
        return tokens[pos[0]] if pos[0] < len(tokens) else None

    def take():
        token = peek()
        if token is None:
            raise ValueError(f"function {function!r} ends too soon")
        pos[0] += 1
        return token

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            inner = disjunction()
            if take() != ")":
                raise ValueError(f"function {function!r}: ) expected")
            return inner
        if re.fullmatch(NAME, token):
            if token not in levels:
                raise ValueError(f"function {function!r}: {token} has no level")
            return int(levels[token])
        raise ValueError(f"function {function!r}: {token!r} not understood")

    def chain(operator, lower, combine):
        def parse():
            result = lower()
            while peek() == operator:
                take()
                result = combine(result, lower())
            return result
        return parse

    conjunction = chain("&", primary, lambda a, b: a & b)
    exclusive = chain("^", conjunction, lambda a, b: a ^ b)
    disjunction = chain("|", exclusive, lambda a, b: a | b)
    result = disjunction()
    if peek() is not None:
        raise ValueError(f"function {function!r}: {peek()!r} not understood")
    return result


def minterm(levels):
    return " & ".join(name if level else "!" + name for name, level in levels.items())


def required_arcs(functions, heads, where):
    """The timing arcs of a cell whose inputs are differential pairs, one
    dict per arc: pin (output), related (the head of the pair that moves),
    sense (positive_unate or negative_unate), when (None, or the side states
    that give this sense, where the output follows the input both ways) and
    sides (each side state: {other head: level}). signoff's liberty check
    wants an arc for each edge of each input that moves an output; an input
    that moves the output one way in some side states and the other way in
    others (a mux's select) gets one arc per sense, each with its when."""
    arcs = []
    for pin, function in functions.items():
        names = names_in(function)
        for name in names:
            if name not in heads:
                fail(f"{where}: the function of {pin} names {name}, which is not the first pin of a legal pair")
        for related in heads:
            if related not in names:
                continue
            others = [head for head in heads if head in names and head != related]
            by_sense = {}
            for side in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, side))
                low = evaluate(function, levels | {related: 0})
                high = evaluate(function, levels | {related: 1})
                if low != high:
                    by_sense.setdefault("positive_unate" if high else "negative_unate", []).append(levels)
            for sense in ("positive_unate", "negative_unate"):
                sides = by_sense.get(sense)
                if not sides:
                    continue
                when = None
                if len(by_sense) > 1:
                    terms = [minterm(side) for side in sides]
                    when = terms[0] if len(terms) == 1 else " | ".join(f"({term})" for term in terms)
                arcs.append({"pin": pin, "related": related, "sense": sense, "when": when, "sides": sides})
    return arcs


def arc_key(arc):
    return (arc["pin"], arc["related"], arc["sense"], arc["when"] or "")


def arc_text(arc):
    return f"{arc['related']} -> {arc['pin']} ({arc['sense']}" + (f", when {arc['when']})" if arc["when"] else ")")


def netlist_hash(path):
    """sha256 of a SPICE netlist's device and parasitic lines: every card
    but comments (+ lines joined, blank lines dropped, white space folded),
    so that a new comment or date does not make a data file stale."""
    lines = [" ".join(text.split()) for _, text in cards(path) if not text.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def fixture_cells(config, cell):
    """The library cells that the [[cell]]'s fixture instantiates (the last
    word of each X line), in order."""
    found = []
    library = config.get("library", {}).get("cells", [])
    for line in cell_entry(config, cell).get("fixture", "").splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] in library and words[-1] not in found:
            found.append(words[-1])
    return found


# ---------------------------------------------------------------------------
# Measured timing, power and pin capacitance (scripts/characterise.py).

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_char(path, cell, config, corners, pins, functions, extracted):
    """The data file of a cell, checked against the netlists it was measured
    on, the corners, the pins and the arcs that the function asks for."""
    text = read(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        fail(f"{path}: not JSON ({error}); re-make it with make characterise")
    if not isinstance(data, dict) or data.get("format") != 1 or data.get("cell") != cell:
        fail(f"{path}: not a data file of {cell} in format 1 (scripts/characterise.py); re-make it with make characterise")
    entry = cell_entry(config, cell)
    netlists = data.get("netlists")
    if not isinstance(netlists, dict):
        fail(f"{path}: no netlists")
    for name in [cell, *fixture_cells(config, cell)]:
        spice = Path(extracted) / f"{name}.spice"
        want = netlist_hash(spice)
        got = (netlists.get(name) or {}).get("sha256")
        if got != want:
            fail(f"{path} was measured on another netlist of {name} (sha256 {str(got)[:12]}); {spice} is now {want[:12]}: "
                 f"run make characterise")
    grid = {}
    for key in ("index_1_slew_ns", "index_2_load_pf"):
        index = data.get(key)
        if (not isinstance(index, list) or len(index) < 2 or not all(finite(x) and x > 0 for x in index)
                or any(b <= a for a, b in zip(index, index[1:]))):
            fail(f"{path}: {key} is not a rising list of two or more positive numbers")
        grid[key] = index
    shape = (len(grid["index_1_slew_ns"]), len(grid["index_2_load_pf"]))
    pairs = legal_pairs(entry.get("legal", ""), f"[[cell]] {cell}")
    heads = [head for head, _ in pairs]
    wanted = {arc_key(arc): arc for arc in required_arcs(functions, heads, f"the Verilog model of {cell}")}
    spelling = {pin.casefold(): pin for pin, _ in pins}
    found = {}
    for corner in corners:
        name = corner["name"]
        where = f"{path}: corner {name}"
        c = (data.get("corners") or {}).get(name)
        if not isinstance(c, dict):
            fail(f"{where} is missing: run make characterise")
        if not (finite(c.get("vdd")) and abs(c["vdd"] - float(corner["vdd"])) < 1e-9
                and finite(c.get("temp")) and abs(c["temp"] - float(corner["temp"])) < 1e-9):
            fail(f"{where} was measured at {c.get('vdd')} V, {c.get('temp')} C; the configuration has {corner['vdd']} V, "
                 f"{corner['temp']} C: run make characterise")
        caps, power = {}, {}
        for head, complement in pairs:
            for pin in (head, complement):
                item = (c.get("pins") or {}).get(pin)
                if pin.casefold() not in spelling:
                    fail(f"{path}: {pin} of the legal key is no pin of cells/{cell}.sp")
                if not isinstance(item, dict) or not finite(item.get("capacitance_pf")) or item["capacitance_pf"] <= 0:
                    fail(f"{where}: no capacitance of {pin}")
                caps[spelling[pin.casefold()]] = item["capacitance_pf"]
                # Both null: no legal state lets the pair move without an
                # output switching (selbuf: S0 = A), so characterise.py has no
                # quiet trial and the pin's energy lies in the output arcs'
                # tables; the pin then gets no internal_power group.
                if item.get("rise_power_pj") is None and item.get("fall_power_pj") is None \
                        and "rise_power_pj" in item and "fall_power_pj" in item:
                    continue
                if not (finite(item.get("rise_power_pj")) and finite(item.get("fall_power_pj"))):
                    fail(f"{where}: no rise_power_pj and fall_power_pj of {pin}")
                power[spelling[pin.casefold()]] = (item["rise_power_pj"], item["fall_power_pj"])
        arcs = {}
        for arc in c.get("arcs") or []:
            if not isinstance(arc, dict) or not all(isinstance(arc.get(key), str) for key in ("pin", "related", "sense")):
                fail(f"{where}: an arc without pin, related and sense")
            key = (arc["pin"], arc["related"], arc["sense"], arc.get("when") or "")
            if key not in wanted:
                fail(f"{where}: arc {arc['related']} -> {arc['pin']} ({arc['sense']}, when {arc.get('when')}) is none that "
                     f"the function of {cell} has: run make characterise")
            if key in arcs:
                fail(f"{where}: arc {fl_text(key)} given twice")
            for table in TABLES:
                values = arc.get(table)
                if (not isinstance(values, list) or len(values) != shape[0]
                        or not all(isinstance(row, list) and len(row) == shape[1] and all(map(finite, row)) for row in values)):
                    fail(f"{where}: {table} of {fl_text(key)} is not {shape[0]} rows of {shape[1]} numbers")
                # A delay may be negative (a common-mode shift), but not past the start of its input's
                # edge, which lasts slew / 0.6 and is at 50 % halfway.
                if table.startswith("cell_") and any(delay < -slew / 0.6 / 2 for slew, row in zip(grid["index_1_slew_ns"], values)
                                                     for delay in row):
                    fail(f"{where}: {table} of {fl_text(key)} holds a delay that comes before its input's edge begins")
                if table.endswith("transition") and min(map(min, values)) <= 0:
                    fail(f"{where}: {table} of {fl_text(key)} holds a transition of 0 or less")
            arcs[key] = arc
        for key, arc in wanted.items():
            if key not in arcs:
                fail(f"{where}: arc {arc_text(arc)} is missing: run make characterise")
        leakage = c.get("leakage")
        states = 2 ** len(heads)
        if (not isinstance(leakage, list) or len(leakage) != states
                or not all(isinstance(row, dict) and isinstance(row.get("when"), str) and finite(row.get("value_nw"))
                           and row["value_nw"] >= 0 for row in leakage)
                or len({row["when"] for row in leakage}) != states or not finite(c.get("cell_leakage_nw"))):
            fail(f"{where}: leakage is not {states} states, each with its when and value_nw, and cell_leakage_nw")
        for row in leakage:
            names = names_in(row["when"])
            if sorted(names) != sorted(heads):
                fail(f"{where}: leakage state {row['when']!r} is not one vector of {', '.join(heads)}")
        found[name] = {"caps": caps, "input_power": power, "arcs": [arcs[key] for key in wanted],
                       "leakage": leakage, "cell_leakage_nw": c["cell_leakage_nw"]}
    return {"path": str(path), "slews": grid["index_1_slew_ns"], "loads": grid["index_2_load_pf"],
            "netlists": {name: value.get("sha256") for name, value in netlists.items() if isinstance(value, dict)},
            "corners": found}


def fl_text(key):
    pin, related, sense, when = key
    return f"{related} -> {pin} ({sense}" + (f", when {when})" if when else ")")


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


def read_cells(a, config, corners, cells):
    """Pins, area, pin capacitance and output functions of each cell, read
    once for all corners. A --no-layout cell has no area and no capacitance."""
    found = []
    for cell in cells:
        pins = pininfo(cell)
        path = verilog_path(config, cell)
        functions, three_state = verilog_views(path, cell, pins) if path else ({}, {})
        if cell in a.no_layout:
            found.append((cell, None, pins, {}, functions, None, three_state))
            continue
        caps = pin_caps(cell, a.extracted)
        loads = {}
        for pin, d in pins:
            if pin.upper() in RAILS or (d == "O" and pin not in three_state):
                continue
            total = caps.get(pin.casefold(), 0.0)
            if total <= 0:
                fail(f"{a.extracted}/{cell}.spice: no capacitance on pin {pin}")
            loads[pin] = total
        data = Path(a.char_dir) / f"{cell}.json"
        char = read_char(data, cell, config, corners, pins, functions, a.extracted) if data.exists() else None
        found.append((cell, area(cell), pins, loads, functions, char, three_state))
    return found


def header(name, corner, vdd, temp, cap, no_layout, measured, unmeasured):
    """The comment at the head of a corner file: what it is, what made it,
    and which extraction its pin capacitance carries."""
    if cap == "typ":
        applied = f'This corner\'s cap = "{cap}" is the extraction\'s own.'
    else:
        applied = f'This corner\'s cap = "{cap}" is not applied to the pin capacitance.'
    lines = [
        f"/* {name}: Liberty of the bexlay strip cells at corner {corner}",
        f"   ({vdd:g} V, {temp:g} C, cap {cap}).",
        "   Generated by scripts/function_lib.py from cells/*.sp (ports, *.PININFO), build/lef",
        "   (area), build/extracted (pin capacitance), verilog/*.v (each output's function,",
        "   from its assign) and lib/char/CELL.json (measured tables, where one exists);",
        "   do not edit (refreshed by make views).",
        "   Pin capacitance: the sum of the capacitors on the pin's net in signoff's Magic",
        "   extraction (signoff extract). signoff extracts once, with no corner setting, in the",
        "   kit's nominal (typical) style, so every corner file carries the same figures.",
        f"   {applied} See docs/liberty.md.",
    ]
    if no_layout:
        lines.append(f"   No layout yet, so no area and no pin capacitance: {', '.join(no_layout)}.")
    for cell, char in measured:
        hashes = ", ".join(f"{key} {value[:12]}" for key, value in char["netlists"].items())
        lines += [f"   {cell}: timing, internal power, leakage and the capacitance of its signal inputs",
                  f"   measured by scripts/characterise.py in ngspice on signoff's extraction ({char['path']};",
                  f"   netlist sha256 {hashes}); its other inputs carry the wiring's capacitance."]
    if unmeasured:
        lines.append(f"   No timing or power yet (no data file): {', '.join(unmeasured)}. */")
    else:
        lines[-1] += " */"
    return lines


def number_list(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table_lines(kind, template, rows, indent):
    """A Liberty table group: values, one quoted row per input slew."""
    pad = " " * indent
    out = [f"{pad}{kind} ({template}) {{"]
    for at, row in enumerate(rows):
        start = f"{pad}  values (" if at == 0 else f"{pad}          "
        end = ");" if at == len(rows) - 1 else ", \\"
        out.append(f'{start}"{number_list(row)}"{end}')
    out.append(f"{pad}}}")
    return out


def write_lib(corner, vdd, temp, cap, cells, path):
    name = f"bexlay_{corner}"
    measured = [(cell, char) for cell, size, pins, loads, functions, char, _ in cells if char]
    unmeasured = [cell for cell, size, pins, loads, functions, char, _ in cells if not char]
    out = header(name, corner, vdd, temp, cap, [cell for cell, size, *_ in cells if size is None], measured, unmeasured)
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
    for cell, char in measured:
        for kind, suffix, first in (("lu_table_template", "delay", "input_net_transition"),
                                    ("power_lut_template", "energy", "input_transition_time")):
            w(f"  {kind} ({cell}_{suffix}) {{")
            w(f"    variable_1 : {first};")
            w("    variable_2 : total_output_net_capacitance;")
            w(f'    index_1 ("{number_list(char["slews"])}");')
            w(f'    index_2 ("{number_list(char["loads"])}");')
            w("  }")
    for cell, size, pins, loads, functions, char, three_state in cells:
        data = char["corners"][corner] if char else None
        w(f"  cell ({cell}) {{")
        if size is not None:
            w(f"    area : {size:.4f};")
        w("    dont_touch : true;")
        w("    dont_use : true;")
        if data:
            w(f"    cell_leakage_power : {data['cell_leakage_nw']:.6g};")
            for row in data["leakage"]:
                w("    leakage_power () {")
                w(f'      when : "{row["when"]}";')
                w(f"      value : {row['value_nw']:.6g};")
                w("    }")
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
            if data and pin in data["caps"]:
                w(f"      capacitance : {data['caps'][pin]:.6f};")
            elif pin in loads:
                w(f"      capacitance : {loads[pin] * 1e12:.6f};")
            if pin in functions:
                w(f'      function : "{functions[pin]}";')
            if pin in three_state:
                w(f'      three_state : "{three_state[pin]}";')
            if data and pin in data["input_power"]:
                rise, fall = data["input_power"][pin]
                w("      internal_power () {")
                out.extend(table_lines("rise_power", "scalar", [[rise]], 8))
                out.extend(table_lines("fall_power", "scalar", [[fall]], 8))
                w("      }")
            arcs = [arc for arc in data["arcs"] if arc["pin"] == pin] if data else []
            if arcs:
                w(f"      max_capacitance : {char['loads'][-1]:.6g};")
            for arc in arcs:
                w("      timing () {")
                w(f'        related_pin : "{arc["related"]}";')
                w(f"        timing_sense : {arc['sense']};")
                w("        timing_type : combinational;")
                if arc.get("when"):
                    w(f'        when : "{arc["when"]}";')
                for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    out.extend(table_lines(table, f"{cell}_delay", arc[table], 8))
                w("      }")
            for arc in arcs:
                w("      internal_power () {")
                w(f'        related_pin : "{arc["related"]}";')
                if arc.get("when"):
                    w(f'        when : "{arc["when"]}";')
                for table in ("rise_power", "fall_power"):
                    out.extend(table_lines(table, f"{cell}_energy", arc[table], 8))
                w("      }")
            w("    }")
        w("  }")
    w("}")
    Path(path).write_text("\n".join(out) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--config", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--char-dir", default="lib/char",
                    help="measured data files, CELL.json (scripts/characterise.py); a cell with one gets its tables")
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
    cells = read_cells(a, config, corners, names)
    Path(a.out_dir).mkdir(parents=True, exist_ok=True)
    for c in corners:
        write_lib(c["name"], float(c["vdd"]), float(c["temp"]), c.get("cap", "typ"), cells,
                  Path(a.out_dir) / f"bexlay_{c['name']}.lib")


if __name__ == "__main__":
    main()
