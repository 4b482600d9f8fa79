#!/usr/bin/env python3
"""The routed block's figures (architecture section 7, "Routed block";
docs/block.md), read from OpenROAD's final database and read again from
the DEF text.

    python3 scripts/block/figures.py --odb build/block/strips.odb \
        --def build/block/strips.def --tech-lef TECH.lef --lef lef/a.lef ... \
        --netlist blocks/strips/strips.v --times build/block/times.txt \
        --drc build/block/route_drc.rpt --json build/block/figures.json

Run by plain python3, the script runs itself again under OpenROAD's Python
(`openroad -python -no_splash -no_init -exit figures.py ARGS`; $OPENROAD
names another binary), whose `odb` module reads the database. Tests give
--db-def DEF in place of --odb: the database is then read from the LEFs
and that DEF (odb.read_lef, odb.read_def).

Figures (JSON at --json, a markdown table on stdout; each with its unit):
  - die size, core (row) area, cell area (the instances' master sizes),
    utilisation = cell area / row area; instances; nets, special (the
    database's special flag: the supplies and the strips' track nets) and
    signal apart; block pins
  - routed wirelength per routing layer and vias per cut layer, of the
    regular wiring (DEF NETS); the special wiring (DEF SPECIALNETS) on its
    own lines. A length is the centre line as DEF gives it: the sum of
    |dx| + |dy| between consecutive points of each path, on the layer the
    path is on at that point (a via moves it to the via's other metal);
    RECT patches and extensions are not length. A via is one placement
    (a via array of 2 x 2 cuts is one via).
  - for each pair of the netlist's `// pair: P P_N` lines, the routed
    length of each net, the mismatch |L(P) - L(P_N)| in um and in % of
    the longer
  - place and route times and threads (times.txt); the detailed router's
    violations (lines `violation type: ...` of route_drc.rpt)

Two readings of every net's wiring must agree exactly, per net and layer,
in DEF units (the database's units must be the DEF's): the database's
(odb.dbWireDecoder for regular wiring, the special wires' boxes for special
wiring) and this script's own parser of the DEF text (NETS, SPECIALNETS,
VIAS; via layers from the LEFs' VIA and LAYER blocks). Lengths per layer,
vias per cut layer and the RECT patches are compared. Each routed net's
dbWire.getLength() is checked too: odb counts every non-via shape of the
wire as |width - height| of its rectangle, so a path end with extension 0
counts half a wire width short and a RECT patch counts; the expected value
is rebuilt from the decoded path and must match exactly.

Exits 1 with a one-line reason, and writes no JSON (an old one is
removed first), on: a missing or unreadable input; a garbled pair line or
none; a pair net not in the database or with no routed wire; a line of a
routed section (or VIAS) that the parser does not understand; a via or
layer the LEFs do not define; the two readings disagreeing, or
getLength() not as expected; a garbled times.txt; a missing or garbled
route_drc.rpt.
"""
import argparse
import datetime
import json
import math
import os
import re
import sys
from collections import Counter

try:
    import odb
except ImportError:
    odb = None


class FigureError(Exception):
    pass


def read_text(path, what):
    if not os.path.isfile(path):
        raise FigureError(f"missing {what} {path}")
    try:
        with open(path, encoding="utf-8") as fh:
            return fh.read()
    except (OSError, UnicodeDecodeError) as e:
        raise FigureError(f"cannot read {what} {path}: {e}")


# --------------------------------------------------------------------------
# Small text inputs: pair lines, times.txt, route_drc.rpt

PAIR_LINE = re.compile(r"^\s*//\s*pair:")
PAIR_FULL = re.compile(r"^\s*//\s*pair:\s+(\S+)\s+(\S+)\s*$")


def read_pairs(path):
    pairs = []
    seen = set()
    for n, line in enumerate(read_text(path, "netlist").splitlines(), 1):
        if not PAIR_LINE.match(line):
            continue
        m = PAIR_FULL.match(line)
        if not m:
            raise FigureError(f"{path} line {n}: garbled pair line '{line.strip()}' (want '// pair: P P_N')")
        p, q = m.group(1), m.group(2)
        for net in (p, q):
            if net in seen:
                raise FigureError(f"{path} line {n}: net {net} is in two pairs")
            seen.add(net)
        if p == q:
            raise FigureError(f"{path} line {n}: a pair of one net {p}")
        pairs.append((p, q))
    if not pairs:
        raise FigureError(f"{path}: no '// pair: P P_N' lines")
    return pairs


def read_times(path):
    want = {"place_s": float, "route_s": float, "threads": int}
    got = {}
    for n, line in enumerate(read_text(path, "times file").splitlines(), 1):
        if not line.strip():
            continue
        t = line.split()
        if len(t) != 2 or t[0] not in want:
            raise FigureError(f"{path} line {n}: not understood '{line.strip()}'")
        if t[0] in got:
            raise FigureError(f"{path} line {n}: {t[0]} given twice")
        try:
            v = want[t[0]](t[1])
        except ValueError:
            raise FigureError(f"{path} line {n}: {t[0]} is not a number: '{t[1]}'")
        if not math.isfinite(v) or v < 0:
            raise FigureError(f"{path} line {n}: {t[0]} = {t[1]} is not a time or count")
        got[t[0]] = v
    for k in want:
        if k not in got:
            raise FigureError(f"{path}: no {k} line")
    return got


def read_drc(path):
    """Violations in the detailed router's report: one `violation type: X`
    line each, followed by indented detail lines (srcs, comment, bbox)."""
    count = 0
    for n, line in enumerate(read_text(path, "router report").splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"^violation type:\s*\S", line):
            count += 1
        elif line[0] in " \t" and count > 0:
            continue
        else:
            raise FigureError(f"{path} line {n}: not understood '{line.strip()}'")
    return count


# --------------------------------------------------------------------------
# LEF: layer types and order, and the layers of each via (for the DEF reading)

LEF_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "MACRO", "SITE", "NONDEFAULTRULE"}
LEF_PLAIN_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}


def read_lef_layers_vias(paths):
    """Returns (types, order, vias): types[layer] = ROUTING/CUT/...,
    order[layer] = index of definition, vias[name] = [layers]."""
    types, order, vias = {}, {}, {}
    for path in paths:
        block = None
        for n, raw in enumerate(read_text(path, "LEF").splitlines(), 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            t = line.split()
            kw = t[0].upper()
            if block is None:
                if kw in LEF_NAMED_BLOCKS and len(t) >= 2 and not line.endswith(";"):
                    block = (kw, t[1])
                    if kw == "LAYER":
                        if t[1] not in order:
                            order[t[1]] = len(order)
                    elif kw == "VIA":
                        vias[t[1]] = []
                elif kw in LEF_PLAIN_BLOCKS and len(t) == 1:
                    block = (kw, kw)
                continue
            if kw == "END" and len(t) == 2 and t[1].upper() == block[1].upper():
                block = None
                continue
            if block[0] == "LAYER" and kw == "TYPE" and len(t) >= 2:
                types[block[1]] = t[1].rstrip(";").upper()
            elif block[0] == "VIA" and kw == "LAYER" and len(t) >= 2:
                vias[block[1]].append(t[1].rstrip(";"))
        if block is not None:
            raise FigureError(f"{path}: block {block[0]} {block[1]} has no END")
    return types, order, vias


# --------------------------------------------------------------------------
# The DEF text: a small parser of its own for VIAS, NETS and SPECIALNETS

TOKEN = re.compile(r"\(|\)|;|[^\s();]+")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
NET_OPTIONS_1 = {"USE", "SOURCE", "WEIGHT", "XTALK", "NONDEFAULTRULE", "PATTERN",
                 "ESTCAP", "VOLTAGE", "ORIGINAL", "SHIELDNET", "FREQUENCY"}
NET_OPTIONS_0 = {"FIXEDBUMP"}
WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}


class Tokens:
    def __init__(self, toks, path):
        self.toks = toks  # [(text, line)]
        self.i = 0
        self.path = path

    def peek(self, k=0):
        j = self.i + k
        return self.toks[j][0] if j < len(self.toks) else None

    def line(self):
        j = min(self.i, len(self.toks) - 1)
        return self.toks[j][1] if self.toks else 0

    def take(self):
        if self.i >= len(self.toks):
            raise FigureError(f"{self.path}: the section ends inside a statement")
        t = self.toks[self.i][0]
        self.i += 1
        return t

    def bad(self, what):
        return FigureError(f"{self.path} line {self.line()}: {what}, not understood")

    def integer(self, what):
        t = self.take()
        if not re.fullmatch(r"-?\d+", t):
            self.i -= 1
            raise self.bad(f"{what} '{t}' is not an integer")
        return int(t)


class DefReading:
    """Per net: lengths[layer], vias[cut layer], rects [(layer, box)];
    regular (NETS) and special (SPECIALNETS) apart."""

    def __init__(self):
        self.units = None
        self.routed = {}
        self.special = {}


def new_net_wiring():
    return {"len": Counter(), "vias": Counter(), "rects": []}


def via_table(lef_types, lef_order, lef_vias, def_vias):
    """name -> (cut, {metal a, metal b}) for every via the LEFs or the DEF define."""
    table = {}
    for name, layers in list(lef_vias.items()) + list(def_vias.items()):
        cuts = sorted({l for l in layers if lef_types.get(l) == "CUT"})
        metals = sorted({l for l in layers if lef_types.get(l) in ("ROUTING", "MASTERSLICE")},
                        key=lambda l: lef_order.get(l, 0))
        unknown = [l for l in layers if l not in lef_types]
        table[name] = (cuts, metals, unknown)
    return table


def def_sections(text, path):
    lines = text.splitlines()
    sections = {}
    units = None
    cur = None
    for n, raw in enumerate(lines, 1):
        s = raw.split("#", 1)[0].strip()
        if cur is None:
            m = re.match(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;$", s)
            if m:
                units = int(m.group(1))
            m = re.match(r"^(VIAS|NETS|SPECIALNETS)\s+\d+\s*;$", s)
            if m:
                if m.group(1) in sections:
                    raise FigureError(f"{path} line {n}: a second {m.group(1)} section")
                cur = m.group(1)
                sections[cur] = []
            continue
        if re.match(rf"^END\s+{cur}$", s):
            cur = None
            continue
        for tok in TOKEN.findall(s):
            sections[cur].append((tok, n))
    if cur is not None:
        raise FigureError(f"{path}: section {cur} has no END {cur}")
    if units is None:
        raise FigureError(f"{path}: no 'UNITS DISTANCE MICRONS n ;' line")
    return units, sections


def parse_def_vias(toks):
    vias = {}
    while toks.peek() is not None:
        if toks.take() != "-":
            toks.i -= 1
            raise toks.bad("a VIAS statement that does not start with '-'")
        name = toks.take()
        layers = []
        while True:
            t = toks.take()
            if t == ";":
                break
            if t == "+":
                kw = toks.take()
                if kw == "LAYERS":
                    layers += [toks.take(), toks.take(), toks.take()]
                elif kw in ("RECT", "POLYGON"):
                    layers.append(toks.take())
                elif kw in ("VIARULE", "CUTSIZE", "CUTSPACING", "ENCLOSURE", "ROWCOL",
                            "ORIGIN", "OFFSET", "PATTERN", "PATTERNNAME", "MASK"):
                    continue
                else:
                    toks.i -= 1
                    raise toks.bad(f"via {name}: '+ {kw}'")
        if not layers:
            raise toks.bad(f"via {name} names no layer")
        vias[name] = layers
    return vias


def parse_point(toks, prev):
    """( x|* y|* [ext] ) -> (x, y, ext or None)."""
    if toks.take() != "(":
        toks.i -= 1
        raise toks.bad("a point that does not start with '('")
    vals = []
    while toks.peek() != ")":
        t = toks.take()
        if t == "*":
            if prev is None or len(vals) >= 2:
                toks.i -= 1
                raise toks.bad("'*' with no previous point")
            vals.append(prev[len(vals)])
        elif re.fullmatch(r"-?\d+", t):
            vals.append(int(t))
        else:
            toks.i -= 1
            raise toks.bad(f"point coordinate '{t}'")
        if len(vals) > 3:
            raise toks.bad("a point of more than three numbers")
    toks.take()
    if len(vals) < 2:
        raise toks.bad("a point of fewer than two numbers")
    return (vals[0], vals[1], vals[2] if len(vals) == 3 else None)


def parse_wiring(toks, net, w, special, vias, routing_layers):
    """After '+ ROUTED' (or FIXED, COVER, NOSHIELD): paths joined by NEW,
    up to the next '+ option' or the statement's ';'."""
    while True:
        layer = toks.take()
        if layer not in routing_layers:
            toks.i -= 1
            raise toks.bad(f"net {net}: '{layer}' where a routing layer should be")
        if special:
            toks.integer(f"net {net}: wire width")
            while toks.peek() == "+" and toks.peek(1) == "SHAPE":
                toks.take(), toks.take(), toks.take()
        else:
            if toks.peek() == "TAPER":
                toks.take()
            elif toks.peek() == "TAPERRULE":
                toks.take(), toks.take()
        if toks.peek() != "(":
            raise toks.bad(f"net {net}: a path with no first point")
        prev = None
        while True:
            t = toks.peek()
            if t == "(":
                p = parse_point(toks, prev)
                if prev is not None:
                    dx, dy = abs(p[0] - prev[0]), abs(p[1] - prev[1])
                    if dx and dy:
                        raise toks.bad(f"net {net}: a diagonal segment")
                    w["len"][layer] += dx + dy
                prev = p
            elif t == "MASK":
                toks.take()
                toks.integer(f"net {net}: mask")
            elif t == "RECT" and not special:
                toks.take()
                if toks.take() != "(":
                    toks.i -= 1
                    raise toks.bad(f"net {net}: RECT with no '('")
                d = [toks.integer(f"net {net}: RECT offset") for _ in range(4)]
                if toks.take() != ")":
                    toks.i -= 1
                    raise toks.bad(f"net {net}: RECT of more than four numbers")
                if prev is None:
                    raise toks.bad(f"net {net}: RECT with no point before it")
                w["rects"].append((layer, prev[0] + d[0], prev[1] + d[1], prev[0] + d[2], prev[1] + d[3]))
            elif t == "NEW":
                toks.take()
                break
            elif t in (";", "+"):
                if special and t == "+" and toks.peek(1) == "SHAPE":
                    toks.take(), toks.take(), toks.take()
                    continue
                return
            elif t is None:
                raise toks.bad(f"net {net}: the section ends inside the wiring")
            elif t in vias:
                toks.take()
                if prev is None:
                    raise toks.bad(f"net {net}: via {t} with no point before it")
                cuts, metals, unknown = vias[t]
                if unknown or len(cuts) != 1 or len(metals) != 2:
                    raise toks.bad(f"net {net}: via {t} has layers {cuts + metals + unknown}, not one cut between two metals")
                if layer not in metals:
                    raise toks.bad(f"net {net}: via {t} does not touch {layer}")
                n = 1
                if special and toks.peek() == "DO":
                    toks.take()
                    nx = toks.integer("DO count")
                    if toks.take() != "BY":
                        toks.i -= 1
                        raise toks.bad(f"net {net}: via array with no BY")
                    ny = toks.integer("BY count")
                    if toks.take() != "STEP":
                        toks.i -= 1
                        raise toks.bad(f"net {net}: via array with no STEP")
                    toks.integer("STEP x"), toks.integer("STEP y")
                    n = nx * ny
                elif not special and toks.peek() in ORIENTS:
                    toks.take()
                w["vias"][cuts[0]] += n
                layer = metals[1] if layer == metals[0] else metals[0]
                prev = (prev[0], prev[1], None)
            else:
                raise toks.bad(f"net {net}: '{t}' (not a point, via, RECT, MASK or NEW)")


def parse_def_nets(toks, special, vias, routing_layers):
    nets = {}
    while toks.peek() is not None:
        if toks.take() != "-":
            toks.i -= 1
            raise toks.bad("a net statement that does not start with '-'")
        name = toks.take()
        if name in nets:
            raise toks.bad(f"net {name} given twice")
        w = new_net_wiring()
        nets[name] = w
        while True:
            t = toks.take()
            if t == ";":
                break
            if t == "(":
                depth = 1
                while depth:
                    u = toks.take()
                    if u in ("(", ";"):
                        toks.i -= 1
                        raise toks.bad(f"net {name}: a connection with no ')'")
                    if u == ")":
                        depth = 0
                continue
            if t != "+":
                toks.i -= 1
                raise toks.bad(f"net {name}: '{t}'")
            kw = toks.take()
            if kw in WIRING:
                parse_wiring(toks, name, w, special, vias, routing_layers)
            elif kw in NET_OPTIONS_1:
                toks.take()
            elif kw in NET_OPTIONS_0:
                continue
            elif kw == "PROPERTY":
                while toks.peek() not in ("+", ";", None):
                    toks.take()
            else:
                toks.i -= 1
                raise toks.bad(f"net {name}: '+ {kw}'")
    return nets


def read_def_text(path, lef_paths):
    text = read_text(path, "DEF")
    units, sections = def_sections(text, path)
    types, order, lef_vias = read_lef_layers_vias(lef_paths)
    def_vias = parse_def_vias(Tokens(sections.get("VIAS", []), path))
    vias = via_table(types, order, lef_vias, def_vias)
    routing = {l for l, t in types.items() if t == "ROUTING"}
    r = DefReading()
    r.units = units
    if "NETS" not in sections:
        raise FigureError(f"{path}: no NETS section")
    r.routed = parse_def_nets(Tokens(sections["NETS"], path), False, vias, routing)
    r.special = parse_def_nets(Tokens(sections.get("SPECIALNETS", []), path), True, vias, routing)
    return r


# --------------------------------------------------------------------------
# The database (odb)

WOP_OPCODE_MASK = 0x1F
WOP_RECT = 14  # odb/dbWireCodec.h; checked against the decoder's RECT count


def quiet_stdout(fn, *args):
    """odb.read_lef/read_def log to stdout; keep stdout for the table."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        return fn(*args)
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def open_db(a):
    db = odb.dbDatabase.create()
    if a.odb:
        if not os.path.isfile(a.odb):
            raise FigureError(f"missing database {a.odb}")
        if not os.access(a.odb, os.R_OK):
            raise FigureError(f"cannot read database {a.odb}")
        db = odb.read_db(db, a.odb)
        if db is None:
            raise FigureError(f"cannot read database {a.odb}")
    else:
        for f in [a.tech_lef] + a.lef + [a.db_def]:
            read_text(f, "input")
        if quiet_stdout(odb.read_lef, db, a.tech_lef) is None and db.getTech() is None:
            raise FigureError(f"odb could not read {a.tech_lef}")
        for f in a.lef:
            quiet_stdout(odb.read_lef, db, f)
        if quiet_stdout(odb.read_def, db.getTech(), a.db_def) is None:
            raise FigureError(f"odb could not read {a.db_def}")
    chip = db.getChip()
    blk = chip.getBlock() if chip else None
    if blk is None:
        raise FigureError("the database holds no block")
    return db, blk


def cut_layer_of(via):
    cuts = {b.getTechLayer().getName() for b in via.getBoxes()
            if b.getTechLayer() is not None and b.getTechLayer().getType() == "CUT"}
    if len(cuts) != 1:
        raise FigureError(f"via {via.getName()} has cut layers {sorted(cuts)}, not one")
    return cuts.pop()


def decode_routed(net):
    """The net's regular wiring from odb.dbWireDecoder: lengths per layer,
    vias per cut layer, RECT patches, and dbWire.getLength() as odb's
    shape iterator should make it from the decoded path."""
    w = net.getWire()
    out = new_net_wiring()
    if w is None:
        return None
    D = odb.dbWireDecoder
    d = D()
    d.begin(w)
    layer = None
    prev = None          # (x, y, ext or None)
    dw = 0               # half width of the current path
    has_rule = False
    shape_len = 0
    rect_at = []         # (layer, x, y) of each RECT, deltas from the raw stream
    while True:
        op = d.next()
        if op == D.END_DECODE:
            break
        if op in (D.PATH, D.SHORT, D.JUNCTION):
            layer = d.getLayer()
            prev = None
            dw = layer.getWidth() >> 1
        elif op == D.VWIRE:
            raise FigureError(f"net {net.getName()}: a virtual wire (VWIRE) in the database")
        elif op == D.RULE:
            dw = d.getRule().getWidth() >> 1
            has_rule = True
        elif op in (D.POINT, D.POINT_EXT):
            if op == D.POINT:
                x, y = d.getPoint()
                e = None
            else:
                x, y, e = d.getPoint_ext()
            if prev is None:
                prev = (x, y, e)
                continue
            px, py, pe = prev
            if (x, y) == (px, py):
                # a colinear point: with an extension it starts a segment
                # there; after one it cancels it; else a square, length 0
                if e is not None:
                    prev = (x, y, e)
                elif pe is not None:
                    prev = (x, y, None)
                continue
            if x != px and y != py:
                raise FigureError(f"net {net.getName()}: a diagonal segment in the database")
            name = layer.getName()
            out["len"][name] += abs(x - px) + abs(y - py)
            side = dw
            against = (x != px and layer.getDirection() == "VERTICAL") or \
                      (y != py and layer.getDirection() == "HORIZONTAL")
            if against and not has_rule:
                side = layer.getWrongWayWidth() // 2
            long_side = abs(x - px) + abs(y - py) + (dw if pe is None else pe) + (dw if e is None else e)
            shape_len += abs(long_side - 2 * side)
            prev = (x, y, e)
        elif op in (D.VIA, D.TECH_VIA):
            via = d.getVia() if op == D.VIA else d.getTechVia()
            out["vias"][cut_layer_of(via)] += 1
            layer = d.getLayer()
            if not has_rule:
                dw = layer.getWidth() >> 1
            if prev is not None:
                prev = (prev[0], prev[1], None)
        elif op == D.RECT:
            if prev is None:
                raise FigureError(f"net {net.getName()}: a RECT with no point before it in the database")
            rect_at.append((layer.getName(), prev[0], prev[1]))
    raw = [i for i in range(w.length()) if (w.getOpcode(i) & WOP_OPCODE_MASK) == WOP_RECT]
    if len(raw) != len(rect_at):
        raise FigureError(f"net {net.getName()}: {len(rect_at)} RECTs decoded but {len(raw)} in the wire's opcodes")
    for (lname, x, y), i in zip(rect_at, raw):
        d1x, d1y, d2x, d2y = (w.getData(i + k) for k in range(4))
        out["rects"].append((lname, x + d1x, y + d1y, x + d2x, y + d2y))
        shape_len += abs(abs(d2x - d1x) - abs(d2y - d1y))
    out["getlength_expected"] = shape_len
    out["getlength"] = w.getLength()
    return out


def special_centre_length(box, net):
    """The centre-line length DEF gives a special wire box (as OpenROAD's
    DEF writer draws the path from it)."""
    dx, dy = box.getDX(), box.getDY()
    d = box.getDirection()
    if d == odb.dbSBox.HORIZONTAL:
        return dx
    if d == odb.dbSBox.VERTICAL:
        return dy
    if d == odb.dbSBox.UNDEFINED:
        if dx % 2 == 0 and dy % 2 == 0:
            return dx if dy < dx else dy
        if dx % 2 == 0:
            return dy
        if dy % 2 == 0:
            return dx
    raise FigureError(f"net {net.getName()}: a special wire box of direction {d} on "
                      f"{box.getTechLayer().getName()}")


def decode_special(net):
    out = {"len": Counter(), "vias": Counter(), "rects": []}
    any_box = False
    for sw in net.getSWires():
        for b in sw.getWires():
            any_box = True
            if b.isVia():
                via = b.getTechVia() or b.getBlockVia()
                out["vias"][cut_layer_of(via)] += 1
            else:
                out["len"][b.getTechLayer().getName()] += special_centre_length(b, net)
    return out if any_box else None


def read_db_figures(blk):
    dbu = blk.getDbUnitsPerMicron()
    die = blk.getDieArea()
    rows = list(blk.getRows())
    if not rows:
        raise FigureError("the database has no rows")
    row_area = sum(r.getBBox().dx() * r.getBBox().dy() for r in rows)
    insts = list(blk.getInsts())
    cell_area = sum(i.getMaster().getWidth() * i.getMaster().getHeight() for i in insts)
    nets = list(blk.getNets())
    routed, special = {}, {}
    for n in nets:
        r = decode_routed(n)
        if r is not None:
            routed[n.getName()] = r
        s = decode_special(n)
        if s is not None:
            special[n.getName()] = s
    return {
        "dbu": dbu,
        "die": (die.dx(), die.dy()),
        "rows": len(rows),
        "row_area": row_area,
        "cell_area": cell_area,
        "insts": len(insts),
        "nets": len(nets),
        "special_nets": sum(1 for n in nets if n.isSpecial()),
        "pins": len(list(blk.getBTerms())),
        "routed": routed,
        "special": special,
    }


# --------------------------------------------------------------------------
# The two readings compared

def compare(dbr, defr, kind):
    """First difference between the readings of one kind of wiring, or None;
    with the number of compared entries."""
    diffs = []
    nets = sorted(set(dbr) | set(defr))
    entries = 0
    for n in nets:
        a = dbr.get(n) or new_net_wiring()
        b = defr.get(n) or new_net_wiring()
        for what, unit in (("len", "DEF units of wire"), ("vias", "vias")):
            for layer in sorted(set(a[what]) | set(b[what])):
                entries += 1
                if a[what][layer] != b[what][layer]:
                    diffs.append(f"{kind} net {n} layer {layer}: odb {a[what][layer]}, DEF text {b[what][layer]} {unit}")
        if sorted(a["rects"]) != sorted(b["rects"]):
            diffs.append(f"{kind} net {n}: RECT patches differ (odb {sorted(a['rects'])}, DEF text {sorted(b['rects'])})")
    return diffs, entries


# --------------------------------------------------------------------------
# Output

def um(v, dbu):
    places = max(0, math.ceil(math.log10(dbu))) if dbu > 1 else 0
    return round(v / dbu, places)


def fmt_um(v, dbu):
    places = max(0, math.ceil(math.log10(dbu))) if dbu > 1 else 0
    return f"{v / dbu:.{places}f}"


def layer_sorted(names, order):
    return sorted(names, key=lambda l: (order.get(l, 1 << 30), l))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--odb", help="the final database (write_db)")
    src.add_argument("--db-def", help="read the database from the LEFs and this DEF instead")
    ap.add_argument("--def", dest="def_file", required=True, help="the DEF text read by the script's own parser")
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--lef", nargs="*", default=[])
    ap.add_argument("--netlist", required=True, help="the block's Verilog with '// pair: P P_N' lines")
    ap.add_argument("--times", required=True, help="times.txt of the flow")
    ap.add_argument("--drc", required=True, help="the detailed router's route_drc.rpt")
    ap.add_argument("--json", required=True)
    a = ap.parse_args(argv)

    if os.path.exists(a.json):
        os.remove(a.json)
    if odb is None:
        raise FigureError("no odb module (run under openroad -python)")

    pairs = read_pairs(a.netlist)
    times = read_times(a.times)
    violations = read_drc(a.drc)
    for f in [a.tech_lef] + a.lef:
        read_text(f, "LEF")

    db, blk = open_db(a)
    dbf = read_db_figures(blk)
    dbu = dbf["dbu"]
    order = {l.getName(): i for i, l in enumerate(db.getTech().getLayers())}

    defr = read_def_text(a.def_file, [a.tech_lef] + a.lef)
    if defr.units != dbu:
        raise FigureError(f"{a.def_file}: UNITS DISTANCE MICRONS {defr.units}, the database {dbu} per um")

    diffs_r, n_r = compare(dbf["routed"], defr.routed, "routed")
    diffs_s, n_s = compare(dbf["special"], defr.special, "special")
    diffs = diffs_r + diffs_s
    if diffs:
        more = f" (and {len(diffs) - 1} more)" if len(diffs) > 1 else ""
        raise FigureError(f"the readings disagree: {diffs[0]}{more}")
    for name, r in sorted(dbf["routed"].items()):
        if r["getlength"] != r["getlength_expected"]:
            raise FigureError(f"net {name}: dbWire.getLength() {r['getlength']}, from the decoded path "
                              f"{r['getlength_expected']} DEF units")

    pair_rows = []
    for p, q in pairs:
        lens = []
        for n in (p, q):
            if blk.findNet(n) is None:
                raise FigureError(f"pair {p} {q}: net {n} is not in the database")
            r = dbf["routed"].get(n)
            total = sum(r["len"].values()) if r else 0
            if total == 0:
                raise FigureError(f"pair {p} {q}: net {n} has no routed wire")
            lens.append(total)
        mism = abs(lens[0] - lens[1])
        pct = 100.0 * mism / max(lens)
        pair_rows.append((p, q, lens[0], lens[1], mism, pct))

    tot_len = Counter()
    tot_vias = Counter()
    for r in dbf["routed"].values():
        tot_len.update(r["len"])
        tot_vias.update(r["vias"])
    sp_len = Counter()
    sp_vias = Counter()
    for r in dbf["special"].values():
        sp_len.update(r["len"])
        sp_vias.update(r["vias"])

    dbu2 = dbu * dbu
    die_w, die_h = dbf["die"]
    util = 100.0 * dbf["cell_area"] / dbf["row_area"]
    fig = {}

    def put(key, label, value, unit, shown):
        fig[key] = {"figure": label, "value": value, "unit": unit}
        rows.append((label, shown, unit))

    rows = []
    put("die_width", "die width", um(die_w, dbu), "um", fmt_um(die_w, dbu))
    put("die_height", "die height", um(die_h, dbu), "um", fmt_um(die_h, dbu))
    put("row_area", f"core (row) area, {dbf['rows']} row{'s' if dbf['rows'] != 1 else ''}", round(dbf["row_area"] / dbu2, 6), "um^2",
        f"{dbf['row_area'] / dbu2:.3f}")
    put("cell_area", "cell area (instances' master sizes)", round(dbf["cell_area"] / dbu2, 6), "um^2",
        f"{dbf['cell_area'] / dbu2:.3f}")
    put("utilisation", "utilisation (cell area / row area)", round(util, 2), "%", f"{util:.2f}")
    put("instances", "instances", dbf["insts"], "instances", str(dbf["insts"]))
    put("nets_signal", "nets, signal (not special)", dbf["nets"] - dbf["special_nets"], "nets",
        str(dbf["nets"] - dbf["special_nets"]))
    put("nets_special", "nets, special", dbf["special_nets"], "nets", str(dbf["special_nets"]))
    put("block_pins", "block pins", dbf["pins"], "pins", str(dbf["pins"]))
    fig["wirelength_routed"] = {}
    for l in layer_sorted(tot_len, order):
        fig["wirelength_routed"][l] = {"value": um(tot_len[l], dbu), "unit": "um"}
        rows.append((f"routed wirelength, {l}", fmt_um(tot_len[l], dbu), "um"))
    total = sum(tot_len.values())
    fig["wirelength_routed_total"] = {"value": um(total, dbu), "unit": "um"}
    rows.append(("routed wirelength, all layers", fmt_um(total, dbu), "um"))
    fig["vias_routed"] = {}
    for l in layer_sorted(tot_vias, order):
        fig["vias_routed"][l] = {"value": tot_vias[l], "unit": "vias"}
        rows.append((f"routed vias, {l}", str(tot_vias[l]), "vias"))
    fig["wirelength_special"] = {}
    for l in layer_sorted(sp_len, order):
        fig["wirelength_special"][l] = {"value": um(sp_len[l], dbu), "unit": "um"}
        rows.append((f"special wiring, {l}", fmt_um(sp_len[l], dbu), "um"))
    fig["vias_special"] = {}
    for l in layer_sorted(sp_vias, order):
        fig["vias_special"][l] = {"value": sp_vias[l], "unit": "vias"}
        rows.append((f"special vias, {l}", str(sp_vias[l]), "vias"))
    put("place_time", "place time (flow.tcl, read to placed pins)", times["place_s"], "s", f"{times['place_s']:g}")
    put("route_time", "route time (global and detailed)", times["route_s"], "s", f"{times['route_s']:g}")
    put("threads", "OpenROAD threads", times["threads"], "threads", str(times["threads"]))
    put("router_violations", "detailed router violations (route_drc.rpt)", violations, "violations", str(violations))

    fig["pairs"] = []
    for p, q, lp, lq, mism, pct in pair_rows:
        fig["pairs"].append({
            "p": p, "p_n": q,
            "length_p": {"value": um(lp, dbu), "unit": "um"},
            "length_p_n": {"value": um(lq, dbu), "unit": "um"},
            "mismatch": {"value": um(mism, dbu), "unit": "um"},
            "mismatch_pct": {"value": round(pct, 2), "unit": "% of the longer"},
            "layers_p": {l: {"value": um(v, dbu), "unit": "um"}
                         for l, v in sorted(dbf["routed"][p]["len"].items(), key=lambda kv: order.get(kv[0], 0))},
            "layers_p_n": {l: {"value": um(v, dbu), "unit": "um"}
                           for l, v in sorted(dbf["routed"][q]["len"].items(), key=lambda kv: order.get(kv[0], 0))},
            "getlength_p": {"value": dbf["routed"][p]["getlength"], "unit": "DEF units"},
            "getlength_p_n": {"value": dbf["routed"][q]["getlength"], "unit": "DEF units"},
        })
    fig["readings"] = {
        "routed_nets": len(dbf["routed"]),
        "special_nets_wired": len(dbf["special"]),
        "entries_compared": n_r + n_s,
        "agree": True,
        "getlength_checked_nets": len(dbf["routed"]),
    }
    fig["run"] = {
        "command": "figures.py " + " ".join(sys.argv[1:] if argv is None else argv),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC"),
        "database": a.odb or f"{a.db_def} (read with the LEFs)",
        "def": a.def_file,
        "netlist": a.netlist,
        "units_per_um": dbu,
    }

    tmp = a.json + ".tmp"
    with open(tmp, "w", encoding="utf-8") as fh:
        json.dump(fig, fh, indent=1)
        fh.write("\n")
    os.replace(tmp, a.json)

    out = ["| Figure | Value | Unit |", "|---|---:|---|"]
    out += [f"| {f} | {v} | {u} |" for f, v, u in rows]
    out += ["", "| Pair | L(P) (um) | L(P_N) (um) | Mismatch (um) | Mismatch (% of the longer) |",
            "|---|---:|---:|---:|---:|"]
    for p, q, lp, lq, mism, pct in pair_rows:
        out.append(f"| {p} / {q} | {fmt_um(lp, dbu)} | {fmt_um(lq, dbu)} | {fmt_um(mism, dbu)} | {pct:.2f} |")
    out += ["", f"Read twice (odb and the DEF text), the same: {len(dbf['routed'])} routed nets, "
            f"{len(dbf['special'])} special net(s) with wiring, {n_r + n_s} per-layer lengths and via counts; "
            f"dbWire.getLength() as expected for all {len(dbf['routed'])} routed nets."]
    print("\n".join(out))
    return 0


def run():
    if odb is None and os.environ.get("BLOCK_FIGURES_IN_OPENROAD") != "1":
        exe = os.environ.get("OPENROAD", "openroad")
        os.environ["BLOCK_FIGURES_IN_OPENROAD"] = "1"
        try:
            os.execvp(exe, [exe, "-python", "-no_splash", "-no_init", "-exit",
                            os.path.abspath(__file__)] + sys.argv[1:])
        except OSError as e:
            print(f"figures.py: cannot run {exe}: {e}", file=sys.stderr)
            sys.exit(1)
    try:
        sys.exit(main())
    except FigureError as e:
        print(f"figures.py: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run()
