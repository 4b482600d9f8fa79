#!/usr/bin/env python3
"""Rule probe of bexlay's rule table against the kit's DRC deck (reviews L3, B3).

    rule_probe.py gen   --rules rules/sg13g2.json --out DIR
    rule_probe.py judge --cells DIR/probe_cells.json --lyrdb FILE.lyrdb [...] [--pending signoff/pending]
    rule_probe.py run   --rules rules/sg13g2.json --out DIR [--pending signoff/pending] [--threads 2]

gen draws, for each entry of the table with "drawable": true, two cells in one
probe GDS (DIR/probe.gds, top cell "probe"): the entry's shape exactly at the
table's value (cell KEY_at) and one grid step past it (KEY_past: narrower
width, smaller space, enclosure or extension), each in the smallest context in
which the kit's deck applies the rule, with room around it. DIR/probe_cells.json
names, for each drawable entry, its key, its deck rule names (the marker names),
the two cells and their boxes in the top cell, or "cannot draw: reason".
A garbled drawable entry (missing or non-numeric value, unknown layer, unknown
kind or unit) stops gen with exit 2 and a message naming the entry.

judge reads the kit's report databases (.lyrdb, KLayout's XML), maps each
marker to the probe cell whose box holds it, and writes DIR/probe_report.txt:
each drawable entry with both outcomes (at-limit clean/flagged, past-limit
flagged/missed), each miss by key, every marker of another rule in a probe
cell and every marker in no probe cell. Exit 0 when the only problems are
listed misses; exit 2 on a missing or unreadable lyrdb, a marker that cannot
be parsed, a rule of the probe that the report does not hold, or a crash.
With --pending, a miss without a row probe:KEY in that file, or a row
probe:KEY whose entry passes, also exits 1.

run does gen, one run of the kit's run_drc.py (no density, one process,
--threads KLayout threads, its own TMPDIR in DIR) and judge, and prints the
time of the run_drc.py run.
"""

import argparse
import json
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import synth_drc  # noqa: E402  (the kit's deck runner, standard library only)

try:
    import klayout.db as kdb
except ImportError:  # pragma: no cover - the machine's python has klayout
    sys.stderr.write("rule_probe: the Python module klayout is missing (pip package klayout)\n")
    sys.exit(2)

TOP = "probe"
GAP = 5000          # nm between probe cells
HALO = 1000         # nm: a cell's box in probe_cells.json is its bbox grown by this
KINDS_SMALLER = ("width", "space", "enclosure", "extension")


class Garbled(Exception):
    """A rule table or entry that gen cannot read."""


class CannotDraw(Exception):
    """A well-formed entry that the probe has no context for."""


class Fail(Exception):
    """A report that judge cannot read."""


# --------------------------------------------------------------------------
# The rule table
# --------------------------------------------------------------------------

def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def load_table(path):
    try:
        with open(path, encoding="utf-8") as f:
            table = json.load(f)
    except OSError as e:
        raise Garbled(f"{path}: cannot read: {e.strerror}")
    except json.JSONDecodeError as e:
        raise Garbled(f"{path}: not JSON: {e}")
    if not isinstance(table, dict):
        raise Garbled(f"{path}: not a JSON object")
    for field in ("grid_nm", "layers", "rules"):
        if field not in table:
            raise Garbled(f"{path}: no field \"{field}\"")
    grid = table["grid_nm"]
    if not (_num(grid) and grid > 0 and float(grid).is_integer()):
        raise Garbled(f"{path}: grid_nm {grid!r} is not a positive whole number of nm")
    layers = table["layers"]
    if not isinstance(layers, dict):
        raise Garbled(f"{path}: \"layers\" is not an object")
    if not isinstance(table["rules"], list):
        raise Garbled(f"{path}: \"rules\" is not a list")
    entries = []
    for i, e in enumerate(table["rules"]):
        if not isinstance(e, dict):
            raise Garbled(f"{path}: rules[{i}] is not an object")
        flag = e.get("drawable", False)
        if not isinstance(flag, bool):
            raise Garbled(f"{path}: rules[{i}] ({e.get('key')!r}): \"drawable\" is {flag!r}, not true or false")
        if flag:
            entries.append(check_entry(path, i, e, layers, int(grid)))
    counted = table.get("counts", {}).get("drawable") if isinstance(table.get("counts"), dict) else None
    if counted is not None and counted != len(entries):
        raise Garbled(f"{path}: counts.drawable is {counted!r} but {len(entries)} entries are drawable")
    return table, int(grid), entries


def layer_number(layers, name):
    """'Metal1.drawing' -> (8, 0) from the table's layers object, or None."""
    if not isinstance(name, str) or name.count(".") != 1:
        return None
    lay, purpose = name.split(".")
    pair = layers.get(lay, {}).get(purpose) if isinstance(layers.get(lay), dict) else None
    if (isinstance(pair, list) and len(pair) == 2 and all(isinstance(x, int) and not isinstance(x, bool) for x in pair)):
        return tuple(pair)
    return None


def check_entry(path, i, e, layers, grid):
    key = e.get("key")
    label = f"entry {key!r} (rules[{i}])" if isinstance(key, str) and key else f"rules[{i}]"
    where = f"{path}: {label}"
    if not (isinstance(key, str) and key):
        raise Garbled(f"{where}: no key")
    name = e.get("name")
    if not (isinstance(name, str) and name):
        raise Garbled(f"{where}: no rule name")
    kind = e.get("kind")
    if kind not in KINDS_SMALLER and kind != "area":
        raise Garbled(f"{where}: kind {kind!r} is not width, space, enclosure, extension or area")
    if "value" not in e:
        raise Garbled(f"{where}: no value")
    value = e["value"]
    if not _num(value):
        raise Garbled(f"{where}: value {value!r} is not a number")
    unit = e.get("unit")
    want = "nm2" if kind == "area" else "nm"
    if unit != want:
        raise Garbled(f"{where}: unit {unit!r} for a {kind} entry (expected {want})")
    if value < 0:
        raise Garbled(f"{where}: value {value} is negative")
    lays = e.get("layers")
    if not (isinstance(lays, list) and lays):
        raise Garbled(f"{where}: no layers")
    for lay in lays:
        if layer_number(layers, lay) is None:
            raise Garbled(f"{where}: layer {lay!r} is not in the table's layers")
    uses = e.get("uses", [])
    if not isinstance(uses, list) or not all(isinstance(u, str) and u.strip() for u in uses):
        raise Garbled(f"{where}: \"uses\" is not a list of deck lines")
    return e


def marker_names(e):
    """The deck's output names for an entry: the first word of each "uses"
    line, with '*' expanded over the entry's numbered layers (M*.a over
    Metal2..Metal5, V*.a over Via2..Via4); the entry's name if it has none."""
    words = [u.split()[0] for u in e.get("uses", [])] or [e["name"]]
    names = []
    for w in words:
        if "*" not in w:
            names.append(w)
            continue
        m = re.fullmatch(r"([MV])\*(\..+)", w)
        if not m:
            raise CannotDraw(f"deck name {w} has a '*' the probe cannot expand")
        stem = {"M": "Metal", "V": "Via"}[m.group(1)]
        nums = sorted({int(x.split(".")[0][len(stem):]) for x in e["layers"]
                       if re.fullmatch(stem + r"\d\.drawing", x)})
        if not nums:
            raise CannotDraw(f"deck name {w}: no {stem}n layer in the entry's layers")
        names += [f"{m.group(1)}{n}{m.group(2)}" for n in nums]
    seen = []
    for n in names:
        if n not in seen:
            seen.append(n)
    return seen


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

class Cell:
    def __init__(self):
        self.shapes = []   # (layer name, (x1, y1, x2, y2)) in nm

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def shifted(self, other, dx, dy):
        for lay, (x1, y1, x2, y2) in other.shapes:
            self.shapes.append((lay, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)))

    def bbox(self):
        xs = [b[0] for _, b in self.shapes] + [b[2] for _, b in self.shapes]
        ys = [b[1] for _, b in self.shapes] + [b[3] for _, b in self.shapes]
        return min(xs), min(ys), max(xs), max(ys)


ACT, GP, CONT, M1 = "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"
PSD, NWELL = "pSD.drawing", "NWell.drawing"
CNT = 160          # the kit's contact square
VIA = 190          # the kit's via square
MN_LINE = 200      # a Metal2..Metal5 line at least this wide (Mn.a) around a via


def metal(n):
    return f"Metal{n}.drawing"


def via(n):
    return f"Via{n}.drawing"


# Context pieces, drawn clean of every rule of the deck (generous sizes).

def ptap(c, x, y):
    """P+ substrate tie: Activ 600 x 600 under pSD, one contact, Metal1 pad."""
    c.box(ACT, x, y, x + 600, y + 600)
    c.box(PSD, x - 100, y - 100, x + 700, y + 700)
    c.box(CONT, x + 220, y + 220, x + 380, y + 380)
    c.box(M1, x + 120, y + 120, x + 480, y + 480)


def ntap(c, x, y):
    """N+ NWell tie (the caller's NWell holds it by 500 nm or more)."""
    c.box(ACT, x, y, x + 600, y + 600)
    c.box(CONT, x + 220, y + 220, x + 380, y + 380)
    c.box(M1, x + 120, y + 120, x + 480, y + 480)


def p_active(c, x1, y1, x2, y2):
    """P+ Activ in PWell (a substrate tie) with pSD 100 nm around it."""
    c.box(ACT, x1, y1, x2, y2)
    c.box(PSD, x1 - 100, y1 - 100, x2 + 100, y2 + 100)


def via_pad(c, n, x, y, w=VIA, margin=150):
    """Via n at (x, y) with Metal n and Metal n+1 pads `margin` around it."""
    c.box(via(n), x, y, x + w, y + w)
    for m in (n, n + 1):
        c.box(metal(m), x - margin, y - margin, x + w + margin, y + w + margin)


def cont_on_ptap(c, x, y, w=CNT):
    """Contact at (x, y) in P+ Activ 200 nm around it; no Metal1 (caller's)."""
    c.box(CONT, x, y, x + w, y + w)
    p_active(c, x - 200, y - 200, x + w + 200, y + w + 200)


def nfet(c, sd_left, l, sd_right, w=600, cap_lo=300, cap_hi=300, tap=True):
    """NFET from x = 0: source/drain Activ extensions sd_left and sd_right
    beside a gate of length l; channel width w (y 0..w); GatPoly end caps
    cap_lo below and cap_hi above. Returns the gate's x range."""
    g1 = sd_left
    g2 = g1 + l
    c.box(ACT, 0, 0, g2 + sd_right, w)
    c.box(GP, g1, -cap_lo, g2, w + cap_hi)
    if tap:
        ptap(c, g2 + sd_right + 1500, 0)
    return g1, g2


def per_layer(c, nums, pitch, draw_one):
    for i, n in enumerate(nums):
        one = Cell()
        draw_one(one, n)
        c.shifted(one, i * pitch, 0)


def nums_of(names, prefix):
    out = []
    for nm in names:
        m = re.fullmatch(prefix + r"(\d)\..+", nm)
        if not m:
            raise CannotDraw(f"marker name {nm} does not name a {prefix}n layer")
        out.append(int(m.group(1)))
    return out


# Drawers: (cell, d, value, entry, names); d is the probed dimension in nm
# (the table's value at the limit, one grid step less past it).

def d_width_plain(c, d, v, e, names):
    lay = e["layers"]
    if len(lay) != 1:
        raise CannotDraw("a plain width needs one layer")
    c.box(lay[0], 0, 0, d, 1000)


def d_space_plain(c, d, v, e, names, w=400):
    lay = e["layers"]
    if len(lay) != 1:
        raise CannotDraw("a plain space needs one layer")
    c.box(lay[0], 0, 0, w, 1000)
    c.box(lay[0], w + d, 0, 2 * w + d, 1000)


def d_act_a(c, d, v, e, names):
    p_active(c, 0, 0, d, 1000)


def d_act_b(c, d, v, e, names):
    c.box(ACT, 0, 0, 500, 1000)
    c.box(ACT, 500 + d, 0, 1000 + d, 1000)
    c.box(PSD, -100, -100, 1100 + d, 1100)


def d_act_c(c, d, v, e, names):
    nfet(c, d, 130, d, w=500)


def d_gat_b(c, d, v, e, names):
    d_space_plain(c, d, v, e, names, w=200)


def d_gat_a1(c, d, v, e, names):
    nfet(c, 400, d, 400)


def d_gat_a2(c, d, v, e, names):
    # PFET: P+ Activ under pSD (300 nm around) in NWell (1000 nm around),
    # an NWell tie 1500 nm to the right.
    c.box(ACT, 0, 0, 800 + d, 600)
    c.box(GP, 400, -300, 400 + d, 900)
    c.box(PSD, -300, -300, 1100 + d, 900)
    tx = 800 + d + 1500
    ntap(c, tx, 0)
    c.box(NWELL, -1000, -1000, tx + 1600, 1600)


def d_gat_c(c, d, v, e, names):
    nfet(c, 435, 130, 435, cap_hi=d)


def d_gat_d(c, d, v, e, names):
    c.box(GP, 0, 0, 200, 1000)
    c.box(ACT, 200 + d, 0, 800 + d, 1000)
    ptap(c, 800 + d + 1500, 0)


def d_cnt_a(c, d, v, e, names):
    cont_on_ptap(c, 0, 0, w=d)
    c.box(M1, -100, -100, d + 100, d + 100)


def d_cnt_b(c, d, v, e, names):
    c.box(CONT, 0, 0, CNT, CNT)
    c.box(CONT, CNT + d, 0, 2 * CNT + d, CNT)
    p_active(c, -200, -200, 2 * CNT + d + 200, CNT + 200)
    c.box(M1, -100, -100, 2 * CNT + d + 100, CNT + 100)


def d_cnt_b1(c, d, v, e, names):
    # 5 x 5 contacts: the probed space in x, 180 nm (Cnt.b) in y.
    px, py = CNT + d, CNT + 180
    for i in range(5):
        for j in range(5):
            c.box(CONT, i * px, j * py, i * px + CNT, j * py + CNT)
    x2, y2 = 4 * px + CNT, 4 * py + CNT
    p_active(c, -200, -200, x2 + 200, y2 + 200)
    c.box(M1, -100, -100, x2 + 100, y2 + 100)


def d_cnt_c(c, d, v, e, names, w=CNT, h=CNT):
    c.box(CONT, 0, 0, w, h)
    p_active(c, -d, -200, w + 200, h + 200)
    c.box(M1, -100, -100, w + 100, h + 100)


def d_cnt_d(c, d, v, e, names, w=CNT, h=CNT):
    c.box(CONT, 0, 0, w, h)
    c.box(GP, -d, -200, w + 200, h + 200)
    c.box(M1, -100, -100, w + 100, h + 100)


def d_cont_on_gate(c, d, h):
    # NFET with a 360 nm gate whose GatPoly runs on above the Activ to a
    # contact (h nm long) at the probed space d from the Activ.
    nfet(c, 400, 360, 400, cap_hi=d + h + 100, w=600)
    x = 400 + 100
    c.box(CONT, x, 600 + d, x + CNT, 600 + d + h)
    c.box(M1, x - 100, 600 + d - 100, x + CNT + 100, 600 + d + h + 100)


def d_cnt_e(c, d, v, e, names):
    d_cont_on_gate(c, d, CNT)


def d_cntb_e(c, d, v, e, names):
    d_cont_on_gate(c, d, 500)


def d_cont_by_gate(c, d, h):
    # NFET with a contact (h nm long in y) on its source at the probed
    # space d from the gate.
    sd = 100 + CNT + d
    g1, g2 = nfet(c, sd, 130, 400, w=h + 200)
    c.box(CONT, 100, 100, 100 + CNT, 100 + h)
    c.box(M1, 0, 0, 100 + CNT + 100, h + 200)


def d_cnt_f(c, d, v, e, names):
    d_cont_by_gate(c, d, CNT)


def d_cntb_f(c, d, v, e, names):
    d_cont_by_gate(c, d, 400)


def d_cont_by_psd(c, d, h):
    # Abutted substrate tie: N+ Activ (left) with a contact, pSD from the
    # probed space d right of the contact onward (P+ right part).
    w = h + 200
    c.box(ACT, 0, 0, 1800, w)
    c.box(CONT, 100, 100, 100 + CNT, 100 + h)
    c.box(M1, 0, 0, 100 + CNT + 100, w)
    c.box(PSD, 100 + CNT + d, -300, 2100, w + 300)


def d_cnt_g1(c, d, v, e, names):
    d_cont_by_psd(c, d, CNT)


def d_cntb_g1(c, d, v, e, names):
    d_cont_by_psd(c, d, 400)


def d_cntb_a(c, d, v, e, names):
    c.box(CONT, 0, 0, d, 500)
    p_active(c, -200, -200, d + 200, 700)
    c.box(M1, -100, -100, d + 100, 600)


def d_cntb_b(c, d, v, e, names, length=500):
    c.box(CONT, 0, 0, CNT, length)
    c.box(CONT, CNT + d, 0, 2 * CNT + d, length)
    p_active(c, -200, -200, 2 * CNT + d + 200, length + 200)
    c.box(M1, -100, -100, 2 * CNT + d + 100, length + 100)


def d_cntb_b1(c, d, v, e, names):
    d_cntb_b(c, d, v, e, names, length=6000)


def d_cntb_b2(c, d, v, e, names):
    c.box(CONT, 0, 0, CNT, 500)
    c.box(CONT, CNT + d, 170, 2 * CNT + d, 170 + CNT)
    p_active(c, -200, -200, 2 * CNT + d + 200, 700)
    c.box(M1, -100, -100, 2 * CNT + d + 100, 600)


def d_cntb_c(c, d, v, e, names):
    d_cnt_c(c, d, v, e, names, h=500)


def d_cntb_d(c, d, v, e, names):
    d_cnt_d(c, d, v, e, names, h=500)


def d_cntb_h1(c, d, v, e, names):
    c.box(CONT, 0, 0, CNT, 500)
    p_active(c, -200, -200, CNT + 200, 700)
    c.box(M1, -d, -100, CNT + 100, 600)


def d_m1_c(c, d, v, e, names):
    # Metal1 edge d from the contact's left edge (past: the contact sticks
    # out of Metal1 by one grid step); 100 nm or more on the other sides.
    cont_on_ptap(c, 0, 0)
    c.box(M1, -d, -100, 400, CNT + 100)


def d_m1_c1(c, d, v, e, names):
    # Metal1 line as wide as the contact (0 on two opposite sides, allowed),
    # end cap d above it, running on 550 nm below it.
    cont_on_ptap(c, 0, 0)
    c.box(M1, 0, -550, CNT, CNT + d)


def d_m1_e(c, d, v, e, names, wide=500, narrow=200, run=2000, lay=M1):
    c.box(lay, 0, 0, wide, run)
    c.box(lay, wide + d, 0, wide + d + narrow, run)


def d_m1_f(c, d, v, e, names):
    d_m1_e(c, d, v, e, names, wide=10200, narrow=300, run=11000)


def endcap_via(c, d, vn, lower, upper, probe_upper, line=200):
    """Via vn (0,0)-(190,190); the probed metal is a line `line` nm wide
    centred on it, end cap d above the via, 600 nm on below it; the other
    metal is a pad 150 nm around the via."""
    c.box(via(vn), 0, 0, VIA, VIA)
    side = (line - VIA) // 2
    probed, pad = (upper, lower) if probe_upper else (lower, upper)
    c.box(metal(probed), -side, -600, VIA + side, VIA + d)
    c.box(metal(pad), -150, -150, VIA + 150, VIA + 150)


def side_via(c, d, v, vn, lower, upper, probe_upper, line):
    """Via vn with the probed metal a line `line` nm wide whose left edge is
    d from the via (past: one grid step less, the line shifted, not made
    narrower); end caps 100 above and 600 below; the other metal a pad."""
    c.box(via(vn), 0, 0, VIA, VIA)
    probed, pad = (upper, lower) if probe_upper else (lower, upper)
    c.box(metal(probed), -d, -600, -d + line, VIA + 100)
    c.box(metal(pad), -150, -150, VIA + 150, VIA + 150)


def d_m2_c1(c, d, v, e, names):
    endcap_via(c, d, 1, 1, 2, True)


def d_m3_c1(c, d, v, e, names):
    endcap_via(c, d, 2, 2, 3, True)


def d_mn_a(c, d, v, e, names):
    per_layer(c, nums_of(names, "M"), 1500, lambda o, n: o.box(metal(n), 0, 0, d, 1000))


def d_mn_b(c, d, v, e, names):
    def one(o, n):
        o.box(metal(n), 0, 0, 250, 1000)
        o.box(metal(n), 250 + d, 0, 500 + d, 1000)
    per_layer(c, nums_of(names, "M"), 2000, one)


def d_mn_c(c, d, v, e, names):
    # Mn.c: Metal n encloses Via n-1.
    per_layer(c, nums_of(names, "M"), 1500,
              lambda o, n: side_via(o, d, v, n - 1, n - 1, n, True, max(VIA + 2 * v, MN_LINE)))


def d_mn_e(c, d, v, e, names):
    per_layer(c, nums_of(names, "M"), 2500,
              lambda o, n: d_m1_e(o, d, v, e, names, wide=500, narrow=250, run=2000, lay=metal(n)))


def d_mn_f(c, d, v, e, names):
    per_layer(c, nums_of(names, "M"), 13000,
              lambda o, n: d_m1_e(o, d, v, e, names, wide=10200, narrow=300, run=11000, lay=metal(n)))


def d_nw_a(c, d, v, e, names):
    c.box(NWELL, 0, 0, d, 2000)


def d_nw_b(c, d, v, e, names):
    # Two NWells of one net (a tie in each, joined by Metal1) d apart.
    c.box(NWELL, 0, 0, 1500, 2000)
    c.box(NWELL, 1500 + d, 0, 3000 + d, 2000)
    ntap(c, 450, 700)
    ntap(c, 1500 + d + 450, 700)
    c.box(M1, 570, 820, 1500 + d + 930, 1180)


def d_v1_a(c, d, v, e, names):
    via_pad(c, 1, 0, 0, w=d)


def via_pair(c, vn, d):
    via_pad(c, vn, 0, 0)
    via_pad(c, vn, VIA + d, 0)


def via_array(c, vn, d):
    # 4 x 4 vias: the probed space in x, 220 nm (Vn.b) in y.
    px, py = VIA + d, VIA + 220
    for i in range(4):
        for j in range(4):
            c.box(via(vn), i * px, j * py, i * px + VIA, j * py + VIA)
    x2, y2 = 3 * px + VIA, 3 * py + VIA
    for m in (vn, vn + 1):
        c.box(metal(m), -150, -150, x2 + 150, y2 + 150)


def d_v1_b(c, d, v, e, names):
    via_pair(c, 1, d)


def d_v1_b1(c, d, v, e, names):
    via_array(c, 1, d)


def d_v1_c(c, d, v, e, names):
    side_via(c, d, v, 1, 1, 2, False, max(VIA + 2 * v, 200))


def d_v1_c1(c, d, v, e, names):
    endcap_via(c, d, 1, 1, 2, False, line=210)


def d_vn_a(c, d, v, e, names):
    per_layer(c, nums_of(names, "V"), 1500, lambda o, n: via_pad(o, n, 0, 0, w=d))


def d_vn_b(c, d, v, e, names):
    per_layer(c, nums_of(names, "V"), 2000, lambda o, n: via_pair(o, n, d))


def d_vn_b1(c, d, v, e, names):
    per_layer(c, nums_of(names, "V"), 3000, lambda o, n: via_array(o, n, d))


def d_vn_c(c, d, v, e, names):
    # Vn.c: Metal n (below) encloses Via n.
    per_layer(c, nums_of(names, "V"), 1500,
              lambda o, n: side_via(o, d, v, n, n, n + 1, False, max(VIA + 2 * v, MN_LINE)))


def d_vn_c1(c, d, v, e, names):
    per_layer(c, nums_of(names, "V"), 1500, lambda o, n: endcap_via(o, d, n, n, n + 1, False))


def d_psd_b(c, d, v, e, names):
    d_space_plain(c, d, v, e, names, w=400)


def d_psd_c(c, d, v, e, names):
    # P+ Activ in NWell, pSD d beyond it on the left, 300 elsewhere; a tie.
    c.box(ACT, 0, 0, 600, 600)
    c.box(PSD, -d, -300, 900, 900)
    ntap(c, 2000, 0)
    c.box(NWELL, -1000, -1000, 3600, 1600)


def d_psd_d1(c, d, v, e, names):
    # NWell tie (N+ Activ in NWell) and a pSD shape d to its right.
    ntap(c, 0, 0)
    c.box(PSD, 600 + d, -200, 1000 + d, 800)
    c.box(NWELL, -1000, -1000, 2000 + d, 1600)


def d_psd_f(c, d, v, e, names):
    # Abutted NWell tie: Activ in NWell, P+ (under pSD) on the left, N+ the
    # last d nm on the right.
    c.box(ACT, 0, 0, 1200, 600)
    c.box(PSD, -300, -300, 1200 - d, 900)
    c.box(NWELL, -1000, -1000, 2200, 1600)


DRAWERS = {
    "Act_a": d_act_a, "Act_b": d_act_b, "Act_c": d_act_c,
    "CntB_a": d_cntb_a, "CntB_b": d_cntb_b, "CntB_b1": d_cntb_b1, "CntB_b2": d_cntb_b2,
    "CntB_c": d_cntb_c, "CntB_d": d_cntb_d, "CntB_e": d_cntb_e, "CntB_f": d_cntb_f,
    "CntB_g1": d_cntb_g1, "CntB_h1": d_cntb_h1,
    "Cnt_a": d_cnt_a, "Cnt_b": d_cnt_b, "Cnt_b1": d_cnt_b1, "Cnt_c": d_cnt_c,
    "Cnt_d": d_cnt_d, "Cnt_e": d_cnt_e, "Cnt_f": d_cnt_f, "Cnt_g1": d_cnt_g1,
    "Gat_a": d_width_plain, "Gat_a1": d_gat_a1, "Gat_a2": d_gat_a2, "Gat_b": d_gat_b,
    "Gat_c": d_gat_c, "Gat_d": d_gat_d,
    "M1_a": d_width_plain, "M1_b": d_space_plain, "M1_c": d_m1_c, "M1_c1": d_m1_c1,
    "M1_e": d_m1_e, "M1_f": d_m1_f, "M2_c1": d_m2_c1, "M3_c1": d_m3_c1,
    "Mn_a": d_mn_a, "Mn_b": d_mn_b, "Mn_c": d_mn_c, "Mn_e": d_mn_e, "Mn_f": d_mn_f,
    "NW_a": d_nw_a, "NW_b": d_nw_b,
    "V1_a": d_v1_a, "V1_b": d_v1_b, "V1_b1": d_v1_b1, "V1_c": d_v1_c, "V1_c1": d_v1_c1,
    "Vn_a": d_vn_a, "Vn_b": d_vn_b, "Vn_b1": d_vn_b1, "Vn_c": d_vn_c, "Vn_c1": d_vn_c1,
    "pSD_a": d_width_plain, "pSD_b": d_psd_b, "pSD_c": d_psd_c, "pSD_d1": d_psd_d1,
    "pSD_f": d_psd_f,
}


def draw_entry(e, grid):
    """Both cells of an entry: (names, at Cell, past Cell) or CannotDraw."""
    if e["kind"] not in KINDS_SMALLER:
        raise CannotDraw(f"kind {e['kind']}: the probe draws width, space, enclosure and extension only")
    v = e["value"]
    if not float(v).is_integer() or int(v) % grid:
        raise CannotDraw(f"value {v} nm is off the {grid} nm grid")
    v = int(v)
    drawer = DRAWERS.get(e["key"])
    if drawer is None:
        raise CannotDraw("the probe has no context drawing for this entry")
    names = marker_names(e)
    cells = []
    for d in (v, v - grid):
        c = Cell()
        drawer(c, d, v, e, names)
        for lay, (x1, y1, x2, y2) in c.shapes:
            if x2 <= x1 or y2 <= y1:
                raise CannotDraw(f"a {lay} shape of no size at {d} nm")
            if any(coord % grid for coord in (x1, y1, x2, y2)):
                raise CannotDraw(f"a {lay} shape off the {grid} nm grid at {d} nm")
        cells.append(c)
    return names, cells[0], cells[1]


def generate(rules_path, out_dir):
    table, grid, entries = load_table(rules_path)
    layers = table["layers"]
    os.makedirs(out_dir, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    layer_index = {}
    records = []
    y = 0
    for e in entries:
        rec = {"key": e["key"], "name": e["name"], "kind": e["kind"], "value": e["value"],
               "unit": e["unit"]}
        try:
            names, at, past = draw_entry(e, grid)
        except CannotDraw as why:
            rec["cannot_draw"] = str(why)
            records.append(rec)
            continue
        rec["rules"] = names
        x = 0
        row_h = 0
        for which, c in (("at", at), ("past", past)):
            cname = f"{e['key']}_{which}"
            if ly.has_cell(cname):
                raise Garbled(f"{rules_path}: entry {e['key']!r}: cell {cname} twice (key repeated)")
            kc = ly.create_cell(cname)
            for lay, (x1, y1, x2, y2) in c.shapes:
                if lay not in layer_index:
                    num = layer_number(layers, lay)
                    if num is None:
                        raise Garbled(f"{rules_path}: entry {e['key']!r}: the probe's context layer {lay} "
                                      "is not in the table's layers")
                    layer_index[lay] = ly.layer(num[0], num[1])
                kc.shapes(layer_index[lay]).insert(kdb.Box(x1, y1, x2, y2))
            bx1, by1, bx2, by2 = c.bbox()
            dx, dy = x - bx1, y - by1
            top.insert(kdb.CellInstArray(kc.cell_index(), kdb.Trans(dx, dy)))
            box = [bx1 + dx - HALO, by1 + dy - HALO, bx2 + dx + HALO, by2 + dy + HALO]
            rec[f"{which}_cell"] = cname
            rec[f"{which}_box_um"] = [round(b * 0.001, 3) for b in box]
            x += (bx2 - bx1) + GAP
            row_h = max(row_h, by2 - by1)
        records.append(rec)
        y += row_h + GAP
    gds = os.path.join(out_dir, "probe.gds")
    ly.write(gds)
    cells = {
        "generated_by": "scripts/rule_probe.py gen (generated at test time; not committed)",
        "rules": rules_path,
        "grid_nm": grid,
        "gds": "probe.gds",
        "top": TOP,
        "box_note": f"each box is the cell's bounding box grown by {HALO} nm, in um, in the top cell",
        "entries": records,
    }
    with open(os.path.join(out_dir, "probe_cells.json"), "w", encoding="utf-8") as f:
        json.dump(cells, f, indent=1)
        f.write("\n")
    drawn = sum(1 for r in records if "cannot_draw" not in r)
    return len(records), drawn


# --------------------------------------------------------------------------
# Judging
# --------------------------------------------------------------------------

NUM = r"-?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"
PT = rf"{NUM}\s*,\s*{NUM}"
PTS = rf"{PT}(?:\s*;\s*{PT})*"


def parse_value(text):
    """A marker value of a KLayout report database -> its DBox, or None when
    the text is not an edge pair, polygon, box or edge of numbers."""
    t = (text or "").strip()
    m = re.fullmatch(r"(edge-pair|polygon|box|edge):\s*(.+)", t, re.S)
    if not m:
        return None
    kind, body = m.group(1), m.group(2).strip()
    edge = rf"\(\s*{PT}\s*;\s*{PT}\s*\)"
    if kind == "edge-pair":
        # (x,y;x,y)|(x,y;x,y), or '/' between the edges
        ok = re.fullmatch(rf"{edge}\s*[|/]\s*{edge}", body)
    elif kind == "polygon":
        # (x,y;x,y;...) with holes after '/': (hull/hole/hole)
        ok = re.fullmatch(rf"\(\s*{PTS}(?:\s*/\s*{PTS})*\s*\)", body)
    else:
        ok = re.fullmatch(edge, body)
    if not ok:
        return None
    b = kdb.DBox()
    for x, y in re.findall(rf"({NUM})\s*,\s*({NUM})", body):
        b += kdb.DPoint(float(x), float(y))
    return b


def parse_trans(text):
    t = (text or "").strip()
    m = re.fullmatch(r"(r0|r90|r180|r270|m0|m45|m90|m135)\s+\*?([\d.eE+-]+)\s+(-?[\d.eE+-]+)\s*,\s*(-?[\d.eE+-]+)", t)
    if not m:
        m2 = re.fullmatch(r"(r0|r90|r180|r270|m0|m45|m90|m135)\s+(-?[\d.eE+-]+)\s*,\s*(-?[\d.eE+-]+)", t)
        if not m2:
            return None
        rot, mag, x, y = m2.group(1), "1", m2.group(2), m2.group(3)
    else:
        rot, mag, x, y = m.groups()
    try:
        return kdb.DCplxTrans.from_s(f"{rot} *{float(mag)} {float(x)},{float(y)}")
    except (ValueError, RuntimeError):
        return None


def read_lyrdb(path):
    """-> (categories set, top cell name, markers [(rule, DBox in top)])."""
    try:
        top, cats, cells_el, items_el = synth_drc.open_lyrdb(path)
    except synth_drc.Fail as e:
        raise Fail(str(e))
    # Cell placements: name -> list of DCplxTrans into the top cell.
    refs = {}
    for c in cells_el.findall("cell"):
        nm = (c.findtext("name") or "").strip()
        var = (c.findtext("variant") or "").strip()
        key = f"{nm}:{var}" if var else nm
        lst = []
        rs = c.find("references")
        if rs is not None:
            for r in list(rs.findall("ref")) + list(rs.findall("reference")):
                parent = (r.findtext("parent") or "").strip()
                tr = parse_trans(r.findtext("trans"))
                if tr is None:
                    raise Fail(f"{path}: cell {key}: reference transformation {r.findtext('trans')!r} cannot be parsed")
                lst.append((parent, tr))
        refs[key] = lst
        refs.setdefault(nm, lst)

    def to_top(cell, depth=0):
        if cell == top or cell == "" or depth > 50:
            return [kdb.DCplxTrans()]
        if cell not in refs or not refs[cell]:
            return None
        out = []
        for parent, tr in refs[cell]:
            up = to_top(parent, depth + 1)
            if up is None:
                return None
            out += [u * tr for u in up]
        return out

    markers = []
    for n, it in enumerate(items_el.findall("item")):
        cat = (it.findtext("category") or "").strip().strip("'")
        cell = (it.findtext("cell") or "").strip()
        vals = it.find("values")
        if not cat:
            raise Fail(f"{path}: marker {n + 1}: no rule name")
        if vals is None or not vals.findall("value"):
            raise Fail(f"{path}: marker {n + 1} ({cat}): no value")
        trs = to_top(cell)
        if trs is None:
            raise Fail(f"{path}: marker {n + 1} ({cat}): cell {cell!r} is not placed in the top cell {top!r}")
        for v in vals.findall("value"):
            b = parse_value(v.text)
            if b is None:
                raise Fail(f"{path}: marker {n + 1} ({cat}) in {cell}: value {(v.text or '').strip()!r} cannot be parsed")
            for tr in trs:
                markers.append((cat, tr * b))
    return cats, top, markers


def judge(cells_path, lyrdb_paths, out_path=None, pending=None):
    try:
        with open(cells_path, encoding="utf-8") as f:
            cells = json.load(f)
        entries = cells["entries"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
        raise Fail(f"{cells_path}: cannot read the probe's cell list: {e}")
    if out_path is None:
        out_path = os.path.join(os.path.dirname(os.path.abspath(cells_path)), "probe_report.txt")
    cats = set()
    markers = []
    for p in lyrdb_paths:
        c, _, m = read_lyrdb(p)
        cats |= c
        markers += m

    boxes = []   # (cell name, entry index, which, DBox)
    for i, r in enumerate(entries):
        if "cannot_draw" in r:
            continue
        for which in ("at", "past"):
            try:
                b = r[f"{which}_box_um"]
                boxes.append((r[f"{which}_cell"], i, which, kdb.DBox(b[0], b[1], b[2], b[3])))
            except (KeyError, IndexError, TypeError) as e:
                raise Fail(f"{cells_path}: entry {r.get('key')!r}: no {which} cell or box ({e})")
        for rule in r.get("rules", []):
            if rule not in cats:
                raise Fail(f"report database has no rule {rule} (entry {r['key']}): the deck did not run it")

    hits = {}           # (entry index, which) -> {rule: count}
    nowhere = {}        # rule -> [DBox]
    for rule, b in markers:
        owner = None
        for cname, i, which, cb in boxes:
            if cb.contains(b.p1) and cb.contains(b.p2):
                owner = (i, which)
                break
        if owner is None:
            nowhere.setdefault(rule, []).append(b)
        else:
            d = hits.setdefault(owner, {})
            d[rule] = d.get(rule, 0) + 1

    lines = []
    misses = []
    other = []
    passed = 0
    drawn = 0
    for i, r in enumerate(entries):
        key = r["key"]
        if "cannot_draw" in r:
            misses.append((key, f"cannot draw: {r['cannot_draw']}"))
            lines.append(f"{key:9} {r['name']:9} {'-':28} {'-':28} MISS (cannot draw)")
            continue
        drawn += 1
        own = r["rules"]
        at = hits.get((i, "at"), {})
        past = hits.get((i, "past"), {})
        at_own = [x for x in own if at.get(x)]
        past_missing = [x for x in own if not past.get(x)]
        at_txt = "clean" if not at_own else "flagged " + ",".join(at_own)
        past_txt = "flagged" if not past_missing else "missed " + ",".join(past_missing)
        reasons = []
        if at_own:
            reasons.append(f"at-limit cell {r['at_cell']} ({r['value']} {r['unit']}) flagged by "
                           + ", ".join(f"{x} x{at[x]}" for x in at_own))
        if past_missing:
            reasons.append(f"past-limit cell {r['past_cell']} (one grid step past {r['value']} {r['unit']}) "
                           "drew no " + ", ".join(past_missing) + " marker")
        for which, h in (("at", at), ("past", past)):
            extra = {k: n for k, n in h.items() if k not in own}
            if extra:
                other.append(f"{r[which + '_cell']}: " + ", ".join(f"{k} x{n}" for k, n in sorted(extra.items())))
        if reasons:
            misses.append((key, "; ".join(reasons)))
            verdict = "MISS"
        else:
            passed += 1
            verdict = "pass"
        lines.append(f"{key:9} {r['name']:9} {at_txt:28} {past_txt:28} {verdict}")

    out = []
    out.append("# Rule probe report, written by scripts/rule_probe.py judge")
    out.append(f"# cells: {cells_path}")
    for p in lyrdb_paths:
        out.append(f"# report database: {p}")
    out.append(f"# {len(markers)} markers read")
    out.append("")
    out.append(f"{'entry':9} {'rule':9} {'at-limit':28} {'past-limit':28} result")
    out += lines
    out.append("")
    out.append(f"Misses ({len(misses)}):")
    out += [f"  probe:{k}  {why}" for k, why in misses] or ["  none"]
    out.append("")
    out.append(f"Markers of other rules in probe cells ({len(other)} {'cell' if len(other) == 1 else 'cells'}):")
    out += [f"  {o}" for o in other] or ["  none"]
    out.append("")
    n_nowhere = sum(len(v) for v in nowhere.values())
    out.append(f"Markers in no probe cell ({n_nowhere}):")
    for rule in sorted(nowhere):
        for b in nowhere[rule][:5]:
            out.append(f"  {rule} at {b}")
        if len(nowhere[rule]) > 5:
            out.append(f"  {rule}: {len(nowhere[rule]) - 5} more")
    if not nowhere:
        out.append("  none")
    out.append("")
    summary = (f"{len(entries)} drawable entries, {drawn} drawn, {passed} passed both ways, "
               f"{len(misses)} {'miss' if len(misses) == 1 else 'misses'}")
    out.append(summary)

    status = 0
    if pending is not None:
        listed = read_pending(pending)
        miss_keys = {k for k, _ in misses}
        unlisted = sorted(miss_keys - listed)
        stale = sorted(listed - miss_keys)
        out.append("")
        out.append(f"Against {pending}:")
        for k in unlisted:
            out.append(f"  probe:{k} misses but has no row in {pending}")
        for k in stale:
            out.append(f"  probe:{k} has a row in {pending} but passes both ways (or is not drawable): remove the row")
        if not unlisted and not stale:
            out.append("  every miss has its row, and every row its miss")
        else:
            status = 1
    text = "\n".join(out) + "\n"
    with open(out_path, "w", encoding="utf-8") as f:
        f.write(text)
    return status, text, summary


def read_pending(path):
    keys = set()
    try:
        with open(path, encoding="utf-8") as f:
            for line in f:
                s = line.strip()
                if not s or s.startswith("#"):
                    continue
                k = s.split()[0]
                if k.startswith("probe:"):
                    keys.add(k[len("probe:"):])
    except OSError as e:
        raise Fail(f"{path}: cannot read: {e.strerror}")
    return keys


# --------------------------------------------------------------------------
# Running the kit's deck
# --------------------------------------------------------------------------

def run_deck(out_dir, threads, timeout, run_mode):
    """One run of the kit's run_drc.py on OUT/probe.gds -> ([report], seconds).

    scripts/synth_drc.py runs the deck (its own TMPDIR, no density, one
    process) and checks that the run reached its end: exit status 0 or 1, no
    Traceback, "Total DRC Run time" in the log, none of run_drc.py's error
    lines, both deck logs "completed in", exactly one report database.
    """
    gds = os.path.abspath(os.path.join(out_dir, "probe.gds"))
    try:
        lyrdb, top, _rc, seconds = synth_drc.run_deck(gds, os.path.abspath(out_dir), threads, timeout, run_mode)
    except synth_drc.Fail as e:
        raise Fail(str(e))
    if top != TOP:
        raise Fail(f"{gds}: top cell {top}, expected {TOP}")
    return [lyrdb], seconds


# --------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gen", help="write DIR/probe.gds and DIR/probe_cells.json")
    g.add_argument("--rules", required=True)
    g.add_argument("--out", required=True)
    j = sub.add_parser("judge", help="map the report's markers to the probe cells")
    j.add_argument("--cells", required=True)
    j.add_argument("--lyrdb", required=True, nargs="+")
    j.add_argument("--pending", help="signoff/pending: every miss needs its row probe:KEY")
    j.add_argument("--report", help="report path (default: probe_report.txt beside the cell list)")
    r = sub.add_parser("run", help="gen, one run_drc.py run, judge")
    r.add_argument("--rules", required=True)
    r.add_argument("--out", required=True)
    r.add_argument("--pending")
    r.add_argument("--threads", type=int, default=2, help="KLayout threads of the run (default 2)")
    r.add_argument("--timeout", type=int, default=900, help="seconds before the run counts as failed")
    r.add_argument("--run_mode", choices=("flat", "deep"), default="flat",
                   help="the deck's mode (default flat: the same rules, and about a seventh of deep's time "
                        "on the probe's 114 small cells)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "gen":
            n, drawn = generate(a.rules, a.out)
            print(f"rule_probe gen: {n} drawable entries, {drawn} drawn, {2 * drawn} cells in {a.out}/probe.gds")
            return 0
        if a.cmd == "judge":
            status, text, summary = judge(a.cells, a.lyrdb, a.report, a.pending)
            print(text, end="")
            return status
        if a.cmd == "run":
            t0 = time.monotonic()
            n, drawn = generate(a.rules, a.out)
            print(f"rule_probe gen: {n} drawable entries, {drawn} drawn, {2 * drawn} cells")
            dbs, seconds = run_deck(a.out, a.threads, a.timeout, a.run_mode)
            status, text, summary = judge(os.path.join(a.out, "probe_cells.json"), dbs, None, a.pending)
            print(text, end="")
            cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
            print(f"rule_probe: run_drc.py {seconds:.1f} s with {a.threads} KLayout threads on "
                  f"{cores} cores; whole probe {time.monotonic() - t0:.1f} s")
            return status
    except Garbled as e:
        print(f"rule_probe: {e}", file=sys.stderr)
        return 2
    except Fail as e:
        print(f"rule_probe: {e}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
