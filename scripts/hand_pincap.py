#!/usr/bin/env python3
"""Hand calculation of one Liberty pin capacitance: ringend's S0.

    python3 scripts/hand_pincap.py --lib build/lib/bexlay_tt.lib

works out, from the kit's Magic extraction coefficients and the cell's
geometry, a band that signoff's extraction of ringend's S0 must fall in,
prints every term with its formula, and checks that the built Liberty
figure of ringend pin S0 lies inside it (exit 0) or not (exit 1).
docs/liberty.md, section "Hand calculation of one pin capacitance", gives
the reasoning and the numbers.

Reads:
  --tech  the kit's Magic extract section (default $PDK_ROOT/ihp-sg13g2/
          libs.tech/magic/ihp-sg13g2-extract.tech), first style, --variant
          (default "", the nominal one signoff extracts with)
  --lef   build/lef/ringend.lef: the S0 pin and its Metal3 neighbours, and the
          Metal1 of the cell (all of it is VEE or VCC; no Metal2 allowed)
  --lib   the Liberty to check (not needed with --print-only)

The model is Magic's own (8.3, extract module):
  sidewall   C = c_sw * L / (s + offset), between facing Metal3 edges up to
             sidehalo apart; Magic keeps the offset in whole 0.01 um steps
             cut toward zero, so the band takes the offset both as given
             and cut (-0.045 and -0.040 um)
  area       C = c_area * W * L to the layer below
  fringe     an edge's fringe c_fringe * L spreads out from the edge as
             F(d) = (2/pi) atan(m d), m = 0.02 * (area coefficient of the
             pair) per um (FRINGE_MULT), and stops at the nearest Metal3
             neighbour (d = s), or at sidehalo
Everything below S0 in ringend is VEE: the Metal1 strap and ring, the guard
ring's Activ and the substrate. Of these the substrate has the smallest
coefficients and Metal1 the largest, so the band is
  low  = sidewalls (offset cut) + S0 over bare substrate
  high = sidewalls (offset as given) + S0 over a Metal1 plate
         + the fringe of every Metal1 edge up onto S0 (not cut at neighbours)
The track's two ends, at the cell's sides, face nothing in a cell extracted
alone: low counts them with the substrate perimeter coefficient, high with
Metal1's fringe coefficient, both in full.

Fails (a message, exit 1) on a missing file, a coefficient that the style
lacks or gives twice with two values, a value that is no number, a missing
cell, pin or capacitance in the Liberty, a capacitance unit other than pf or
ff, and a Liberty figure outside the band.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

CELL, PIN = "ringend", "S0"
FRINGE_MULT = 0.02  # Magic's extract module (ExtTech), per aF/um2 and um
GRID_UM = 0.01      # Magic's step for the sidewall offset in this kit's style


def fail(message):
    sys.stderr.write("hand_pincap: " + message + "\n")
    sys.exit(1)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        fail(f"{where}: {text!r} is not a finite number")
    return value


# The coefficients the model needs: (keyword, words that must follow it).
NEEDED = {
    "sidewall": ("defaultsidewall", ("allm3", "metal3")),
    "area_sub": ("defaultareacap", ("allm3", "metal3")),
    "perim_sub": ("defaultperimeter", ("allm3", "metal3")),
    "area_m1": ("defaultoverlap", ("allm3", "metal3", "allm1", "metal1")),
    "fringe_m1": ("defaultsideoverlap", ("allm3", "metal3", "allm1", "metal1")),
    "fringe_up": ("defaultsideoverlap", ("allm1", "metal1", "allm3", "metal3")),
}


def coefficients(path, variant):
    """The values of NEEDED, sidehalo and units in the first style of the
    extract section, for one variant ("" is the nominal ())."""
    found = {key: [] for key in NEEDED}
    halo, units, style, active, inside = [], [], None, True, False
    for number_, line in enumerate(read(path).splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number_}"
        if words[0] == "extract" and len(words) == 1:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            if style is not None:
                break  # Magic extracts with the first style unless told
            style = words[1] if len(words) > 1 else ""
            names = re.findall(r"\(([^)]*)\)", " ".join(words[2:]))
            if not words[2:3] == ["variants"] or variant not in names:
                fail(f"{where}: style {style} has no variant ({variant})")
            continue
        if words[0] == "variants":
            spec = " ".join(words[1:])
            active = spec == "*" or variant in re.findall(r"\(([^)]*)\)", spec)
            continue
        if not active:
            continue
        if words[0] == "sidehalo":
            halo.append(number(words[1], where) if len(words) == 2 else fail(f"{where}: sidehalo not understood"))
        elif words[0] == "units":
            units.append(" ".join(words[1:]))
        for key, (keyword, head) in NEEDED.items():
            if words[0] == keyword and tuple(words[1:1 + len(head)]) == head:
                values = words[1 + len(head):]
                if not values or len(values) > (2 if key == "sidewall" else 1):
                    fail(f"{where}: {keyword} {' '.join(head)} not understood: {line.strip()}")
                found[key].append((where, [number(v, where) for v in values]))
    if style is None:
        fail(f"{path}: no extract style")
    if units != ["microns"]:
        fail(f"{path}: style {style} ({variant}) needs 'units microns' once; found {units}")
    if len(set(halo)) != 1:
        fail(f"{path}: style {style} ({variant}) needs one sidehalo; found {halo}")
    result = {"style": style, "halo": halo[0]}
    for key, (keyword, head) in NEEDED.items():
        entries = found[key]
        if not entries:
            fail(f"{path}: style {style} ({variant}) has no {keyword} {' '.join(head)}")
        if len({tuple(v) for _, v in entries}) > 1:
            fail(f"{path}: {keyword} {' '.join(head)} is given twice with two values: "
                 + ", ".join(f"{w} {v}" for w, v in entries))
        values = entries[0][1]
        result[key] = values[0]
        if key == "sidewall":
            result["offset"] = values[1] if len(values) > 1 else 0.0
    return result


def lef_shapes(path):
    """{pin: {layer: [rect]}} of the macro CELL; rects as (x1, y1, x2, y2) in um."""
    text = read(path)
    macro = re.search(rf"^\s*MACRO\s+{CELL}\s*$(.*?)^\s*END\s+{CELL}\s*$", text, re.S | re.M)
    if not macro:
        fail(f"{path}: no MACRO {CELL}")
    body = macro.group(1)
    if re.search(r"^\s*OBS\b", body, re.M):
        fail(f"{path}: MACRO {CELL} has OBS; the hand model knows only pins on Metal1 and Metal3")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        fail(f"{path}: MACRO {CELL} has no SIZE")
    shapes = {}
    for pin, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        layer = None
        for line in block.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 5:
                    fail(f"{path}: PIN {pin}: RECT not understood: {line.strip()}")
                shapes.setdefault(pin, {}).setdefault(layer, []).append(
                    tuple(number(v, f"{path}: PIN {pin}") for v in words[1:]))
    layers = {layer for pin in shapes.values() for layer in pin}
    if not layers <= {"Metal1", "Metal3"}:
        fail(f"{path}: MACRO {CELL} has {sorted(layers - {'Metal1', 'Metal3'})}; the hand model knows Metal1 and Metal3 only")
    return number(size.group(1), f"{path}: SIZE"), shapes


def fringe(m, near, far):
    """Magic's share of an edge's fringe that lands between near and far um from it."""
    return 2 / math.pi * (math.atan(m * far) - math.atan(m * near))


def outer_edges(rects):
    """Edges of the union of axis-parallel rects: (coordinate, lo, hi, side),
    side one of left right bottom top (the outward side)."""
    edges = []
    for i, (x1, y1, x2, y2) in enumerate(rects):
        others = [r for j, r in enumerate(rects) if j != i]
        for side, c, lo, hi in (("left", x1, y1, y2), ("right", x2, y1, y2), ("bottom", y1, x1, x2), ("top", y2, x1, x2)):
            cut = []
            for ox1, oy1, ox2, oy2 in others:
                if side == "left" and ox1 < c <= ox2:
                    cut.append((oy1, oy2))
                elif side == "right" and ox1 <= c < ox2:
                    cut.append((oy1, oy2))
                elif side == "bottom" and oy1 < c <= oy2:
                    cut.append((ox1, ox2))
                elif side == "top" and oy1 <= c < oy2:
                    cut.append((ox1, ox2))
            pieces = [(lo, hi)]
            for a, b in cut:
                pieces = [p for q in pieces for p in ((q[0], min(q[1], a)), (max(q[0], b), q[1])) if p[1] - p[0] > 1e-9]
            edges += [(side, c, a, b) for a, b in pieces]
    return edges


def model(k, width_cell, shapes, lef):
    """The terms of the band, each (name, formula, low aF, high aF)."""
    metal3 = shapes.get(PIN, {}).get("Metal3", [])
    if len(metal3) != 1:
        fail(f"{lef}: PIN {PIN} needs one Metal3 RECT, has {len(metal3)}")
    x1, y1, x2, y2 = metal3[0]
    length, width = x2 - x1, y2 - y1
    if abs(x1) > 1e-6 or abs(x2 - width_cell) > 1e-6:
        fail(f"{lef}: PIN {PIN} does not run the cell's width ({x1:g} to {x2:g}, cell {width_cell:g} um)")
    halo, m_m1, m_sub = k["halo"], FRINGE_MULT * k["area_m1"], FRINGE_MULT * k["area_sub"]
    cut = math.copysign(math.floor(abs(k["offset"]) / GRID_UM + 1e-9) * GRID_UM, k["offset"])
    terms = []
    for side, name in (("top", "above"), ("bottom", "below")):
        best = None
        for pin, layers in shapes.items():
            for ox1, oy1, ox2, oy2 in layers.get("Metal3", []) if pin != PIN else []:
                gap = oy1 - y2 if side == "top" else y1 - oy2
                run = min(x2, ox2) - max(x1, ox1)
                if gap > 0 and run > 0 and (best is None or gap < best[1]):
                    best = (pin, gap, run)
        if best and best[1] <= halo:
            pin, s, run = best
            c = k["sidewall"]
            terms.append((f"{PIN}-{pin} sidewall",
                          f"c_sw*L/(s+offset) = {c:g}*{run:.3f}/({s:.3f}{k['offset']:+g}), offset cut {cut:+g}",
                          c * run / (s + cut), c * run / (s + k["offset"])))
            d, rest = s, 0.0
            what = f"fringe {name} into the {s:.3f} um gap to {pin}"
        else:
            d, rest = halo, k["perim_sub"] * length * (1 - fringe(m_sub, 0, halo))
            what = f"fringe {name}, no Metal3 neighbour within sidehalo {halo:g} um"
        low = k["perim_sub"] * length * fringe(m_sub, 0, d) if best and best[1] <= halo else k["perim_sub"] * length
        terms.append((f"{PIN}-VEE {what}",
                      f"c*L*(2/pi)atan(m*{d:.3f}): substrate {k['perim_sub']:g}, m {m_sub:.4f}; Metal1 {k['fringe_m1']:g}, m {m_m1:.4f}",
                      low, k["fringe_m1"] * length * fringe(m_m1, 0, d) + rest))
    terms.append((f"{PIN}-VEE area", f"c*W*L = c*{width:.3f}*{length:.3f}: substrate {k['area_sub']:g}, Metal1 {k['area_m1']:g}",
                  k["area_sub"] * width * length, k["area_m1"] * width * length))
    terms.append((f"{PIN}-VEE the track's two ends at the cell's sides",
                  f"c*2W = c*2*{width:.3f}: substrate {k['perim_sub']:g}, Metal1 {k['fringe_m1']:g}",
                  k["perim_sub"] * 2 * width, k["fringe_m1"] * 2 * width))
    up = 0.0
    metal1 = [r for pin, layers in shapes.items() if pin != PIN for r in layers.get("Metal1", [])]
    for side, c, lo, hi in outer_edges(metal1):
        if side in ("left", "right"):
            run = min(hi, y2) - max(lo, y1)
            near, far = ((c - x2, c - x1) if side == "left" else (x1 - c, x2 - c))
        else:
            run = min(hi, x2) - max(lo, x1)
            near, far = ((c - y2, c - y1) if side == "bottom" else (y1 - c, y2 - c))
        far = min(far, halo)
        if run > 0 and far > 0 and near < halo:
            up += k["fringe_up"] * run * fringe(m_m1, max(near, 0.0), far)
    terms.append((f"{PIN}-VEE fringe of the Metal1 edges up onto {PIN}",
                  f"sum of c*L*(F(far)-F(near)), c {k['fringe_up']:g}, m {m_m1:.4f}; high only", 0.0, up))
    return length, width, terms


def liberty_figure(path):
    """ringend pin S0 capacitance, in aF, and the text it was read from."""
    text = re.sub(r"/\*.*?\*/", " ", read(path), flags=re.S)
    unit = re.search(r"capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*(\w+)\s*\)", text)
    if not unit:
        fail(f"{path}: no capacitive_load_unit")
    scale = {"pf": 1e6, "ff": 1e3}.get(unit.group(2).lower())
    if scale is None:
        fail(f"{path}: capacitive_load_unit in {unit.group(2)}; this check reads pf or ff")
    scale *= number(unit.group(1), f"{path}: capacitive_load_unit")

    def block(body, kind, name, where):
        match = re.search(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*\{{", body)
        if not match:
            fail(f"{where}: no {kind} ({name})")
        depth, i = 1, match.end()
        while depth and i < len(body):
            depth += {"{": 1, "}": -1}.get(body[i], 0)
            i += 1
        if depth:
            fail(f"{where}: {kind} ({name}) is not closed")
        return body[match.end():i - 1]

    pin = block(block(text, "cell", CELL, path), "pin", PIN, f"{path}: cell ({CELL})")
    pin = re.sub(r"\b\w+\s*\([^)]*\)\s*\{[^{}]*\}", " ", pin)  # the pin's own attributes only
    caps = re.findall(r"^\s*capacitance\s*:\s*([^;]*);", pin, re.M)
    if len(caps) != 1:
        fail(f"{path}: cell ({CELL}) pin ({PIN}) needs one capacitance, has {len(caps)}")
    value = number(caps[0].strip(), f"{path}: cell ({CELL}) pin ({PIN}) capacitance")
    return value * scale, f"{caps[0].strip()} {unit.group(2)}"


def main():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--tech", default=f"{root}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
    ap.add_argument("--variant", default="", help='extraction variant, "" for the nominal ()')
    ap.add_argument("--lef", default=f"build/lef/{CELL}.lef")
    ap.add_argument("--lib", help="the Liberty to check, e.g. build/lib/bexlay_tt.lib")
    ap.add_argument("--print-only", action="store_true", help="print the band, check nothing")
    a = ap.parse_args()
    if not a.lib and not a.print_only:
        fail("--lib is needed (or --print-only)")
    k = coefficients(a.tech, a.variant)
    width_cell, shapes = lef_shapes(a.lef)
    length, width, terms = model(k, width_cell, shapes, a.lef)
    print(f"hand_pincap: {CELL} pin {PIN}, Metal3 {length:.3f} x {width:.3f} um ({a.lef}); "
          f"coefficients (aF/um, aF/um2) of {a.tech}, style {k['style']} ({a.variant}), sidehalo {k['halo']:g} um")
    print(f"  {'term':<58} {'low aF':>8} {'high aF':>8}   formula")
    for name, formula, low, high in terms:
        print(f"  {name:<58} {low:8.2f} {high:8.2f}   {formula}")
    low, high = sum(t[2] for t in terms), sum(t[3] for t in terms)
    print(f"  band {low:.2f} .. {high:.2f} aF")
    if a.print_only:
        return
    built, text = liberty_figure(a.lib)
    where = f"{a.lib} cell ({CELL}) pin ({PIN}) capacitance {text} = {built:.2f} aF"
    if low <= built <= high:
        print(f"PASS {where}, inside the band {low:.2f} .. {high:.2f} aF")
    else:
        fail(f"{where}: outside the band {low:.2f} .. {high:.2f} aF")


main()
