#!/usr/bin/env python3
"""The post of signoff's bench quiet (benches/quiet.sp): a second reading of
its figures from the raw waveforms.

    python3 scripts/quiet_check.py [--dir DIR] [--peaks]

Reads, in the run folder DIR (default $SIGNOFF_DIR, which signoff sets):

    quiet.raw  the pin currents that the deck measured, in A (ngspice raw
               file, binary or ASCII, one plot or several): for MODE in held,
               clock_edge, clock_mid, icc_cmux_MODE (cmux2_x1's VCC),
               iee_cmux_MODE (its VEE), idd_kit_MODE (sg13g2_mux2_1's VDD)
               and iss_kit_MODE (its VSS), each on its plot's time scale
    run.log    ngspice's output of the run, with the deck's lines
               "name = number"

With its own reader (numpy, no ngspice) it recomputes each peak-to-peak,
largest minus least sample with 127 ns <= time <= 254 ns, in uA, each ratio
(cmux2_x1's over the kit's) and ipp_ratio_clock (the larger of the two
clock ratios), and compares each with the figure that the deck printed:

    ipp_cmux_MODE ipp_kit_MODE ipp_ratio_MODE ipp_cmux_vee_MODE ipp_kit_vss_MODE
    ipp_ratio_clock

Prints one line per figure compared,

    quiet_check: NAME deck D raw R off P % (at most 2 %): agrees|DIFFERS

(no "name = number" line: signoff judges those). With --peaks it compares
nothing and prints, for each trace, the time of its window's largest and
least samples, the bit they fall in (bit k from k ns; the data edges and
the clock_edge select edges start at k ns, clock_mid's at k + 0.5 ns) and
the edges that came last before them: which data streams change (from
scripts/gen_quiet.py's streams) and whether S0 rises or falls. Exits 1, with a line
"quiet_check: error: ..." on stderr, when a figure differs from its second
reading by over 2 % of the second reading (naming each such figure), and
when the run folder, quiet.raw or run.log is missing, the raw file is cut
short or its header garbled, a vector is missing or appears twice, the time
scale does not reach 254 ns, a figure's line is missing, printed twice with
two values or cannot be read, or a second reading is 0.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

RAW = "quiet.raw"
LOG = "run.log"
WINDOW = (127e-9, 254e-9)
TOLERANCE = 0.02
MODES = ("held", "clock_edge", "clock_mid")
# figure stem -> (vector stem, what it is)
PP = {
    "ipp_cmux": ("icc_cmux", "cmux2_x1's VCC pin current"),
    "ipp_kit": ("idd_kit", "sg13g2_mux2_1's VDD pin current"),
    "ipp_cmux_vee": ("iee_cmux", "cmux2_x1's VEE pin current"),
    "ipp_kit_vss": ("iss_kit", "sg13g2_mux2_1's VSS pin current"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class Fail(Exception):
    pass


def _lines(data, pos):
    """Yield (line, position after it) of the bytes from pos, one line at a time."""
    while pos < len(data):
        end = data.find(b"\n", pos)
        if end < 0:
            end = len(data)
        yield data[pos:end].decode("latin-1").rstrip("\r"), end + 1
        pos = end + 1


def read_raw(path, plotname=None, bare=True):
    """{vector name: (time, values)} of every plot of an ngspice raw file (real data, binary or ASCII).

    Names are lower case; with bare (the default) a vector written as i(name)
    or v(name) is named name, else as written (v(vcc) and i(vcc) apart).
    With plotname, every plot's Plotname must hold it (scripts/strip_post.py
    asks for "Transient"). The one raw reader of the project's posts."""
    try:
        data = open(path, "rb").read()
    except FileNotFoundError:
        raise Fail(f"{path}: no such file (the deck writes it with 'write ...')") from None
    if not data:
        raise Fail(f"{path}: empty file")
    vectors, pos, plot = {}, 0, 0
    while pos < len(data):
        plot += 1
        pos = _read_plot(data, pos, path, plot, vectors, plotname, bare)
    return vectors


def _read_plot(data, pos, path, plot, vectors, plotname=None, bare=True):
    where = f"{path}, plot {plot}"
    header, names, nvars, npoints, form = {}, [], None, None, None
    short = set()
    lines = _lines(data, pos)
    first = True
    for line, pos in lines:
        if first and not line.startswith("Title:"):
            raise Fail(f"{where}: garbled header: it starts with {line[:40]!r}, not 'Title:'")
        first = False
        if line in ("Binary:", "Values:"):
            form = line[:-1]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise Fail(f"{where}: garbled header: {line[:60]!r} is no 'Key: value' line")
        if key == "Variables":
            if nvars is None:
                raise Fail(f"{where}: garbled header: 'Variables:' before 'No. Variables:'")
            for _ in range(nvars):
                try:
                    line, pos = next(lines)
                except StopIteration:
                    raise Fail(f"{where}: garbled header: it ends inside the list of variables") from None
                words = line.split()
                if len(words) < 3 or words[0] != str(len(names)):
                    raise Fail(f"{where}: garbled header: {line.strip()[:60]!r} is not variable {len(names)}")
                # ngspice pads a vector shorter than the scale (a meas or let) and marks it dims=
                if any(word.startswith("dims=") for word in words[3:]):
                    if words[2] == "voltage":
                        raise Fail(f"{where}: the node voltage {words[1]} is written as a short vector ({words[-1]}): "
                                   f"a meas or let of the deck's control block has taken the node's name")
                    short.add(len(names))
                names.append(words[1])
            continue
        header[key] = value.strip()
        if key in ("No. Variables", "No. Points"):
            if not re.fullmatch(r"\d+", value.strip()):
                raise Fail(f"{where}: garbled header: {key}: {value.strip()[:30]!r} is not a count")
            if key == "No. Variables":
                nvars = int(value)
            else:
                npoints = int(value)
    if form is None:
        raise Fail(f"{where}: garbled header: no 'Binary:' or 'Values:' line")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise Fail(f"{where}: garbled header: no '{key}:' line")
    if plotname is not None and plotname not in header["Plotname"]:
        raise Fail(f"{where} holds no {plotname.lower()} (Plotname: {header['Plotname']})")
    if "complex" in header["Flags"].lower() or "real" not in header["Flags"].lower():
        raise Fail(f"{where}: Flags: {header['Flags']!r}: only real data is read")
    if nvars < 2 or len(names) != nvars:
        raise Fail(f"{where}: garbled header: {len(names)} variables listed, {nvars} counted (a scale and one vector at least)")
    if form == "Binary":
        size = npoints * nvars * 8
        if len(data) - pos < size:
            raise Fail(f"{where}: cut short: {len(data) - pos} bytes of data where {npoints} points of {nvars} variables take {size}")
        table = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos).reshape(npoints, nvars)
        pos += size
    else:
        table, pos = _ascii_values(data, pos, npoints, nvars, where)
    if not np.all(np.isfinite(table)):
        raise Fail(f"{where}: a value is not a finite number")
    time = table[:, 0]
    if names[0].lower() != "time":
        raise Fail(f"{where}: the scale is {names[0]!r}, not time")
    if npoints and np.any(np.diff(time) < 0):
        raise Fail(f"{where}: time goes backwards")
    for k, name in enumerate(names[1:], 1):
        if k in short:
            continue
        key = re.sub(r"^[iv]\((.*)\)$", r"\1", name.lower()) if bare else name.lower()
        if key in vectors:
            raise Fail(f"{where}: the vector {key} appears twice in the file")
        vectors[key] = (time, table[:, k])
    return pos


def _ascii_values(data, pos, npoints, nvars, where):
    """ngspice writes each point as 'index<TAB>scale' and one '<TAB>value' line
    per vector, with a blank line after the point; the blank line is taken
    where it stands, not asked for."""
    table = np.empty((npoints, nvars))
    lines = _lines(data, pos)
    for point in range(npoints):
        for var in range(nvars):
            try:
                line, pos = next(lines)
                while var == 0 and point > 0 and not line.strip():
                    line, pos = next(lines)
            except StopIteration:
                raise Fail(f"{where}: cut short: it ends in point {point} of {npoints}") from None
            words = line.split()
            if var == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise Fail(f"{where}: garbled values: {line.strip()[:60]!r} is not point {point}")
                word = words[1]
            else:
                if len(words) != 1:
                    raise Fail(f"{where}: garbled values: {line.strip()[:60]!r} in point {point}")
                word = words[0]
            if not re.fullmatch(NUMBER, word):
                raise Fail(f"{where}: garbled values: {word[:30]!r} is not a number (point {point})")
            table[point, var] = float(word)
    # a blank line may close the plot
    rest = data[pos:pos + 1]
    if rest == b"\n":
        pos += 1
    return table, pos


def read_figures(path, names):
    """{name: value} of the deck's lines 'name = number' in the log, for each of names."""
    try:
        text = open(path, errors="replace").read()
    except FileNotFoundError:
        raise Fail(f"{path}: no such file (ngspice's output of the run)") from None
    found = {}
    for line in text.split("\n"):
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name, word = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, word):
            raise Fail(f"{path}: cannot read the figure {name}: {line.strip()[:80]!r}")
        value = float(word)
        if name in found and found[name] != value:
            raise Fail(f"{path}: the figure {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    for name in names:
        if name not in found:
            raise Fail(f"{path}: no line '{name} = number' (the deck prints every figure)")
    return found


def peak_to_peak(vectors, name, what):
    if name not in vectors:
        raise Fail(f"{RAW} has no vector {name} ({what})")
    time, values = vectors[name]
    if len(time) == 0 or time[-1] < WINDOW[1] * (1 - 1e-9):
        end = time[-1] * 1e9 if len(time) else 0
        raise Fail(f"{RAW}: {name}'s time scale ends at {end:g} ns, before the window's end, {WINDOW[1] * 1e9:g} ns")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if not inside.any():
        raise Fail(f"{RAW}: {name} has no sample from {WINDOW[0] * 1e9:g} ns to {WINDOW[1] * 1e9:g} ns")
    window = values[inside]
    return (window.max() - window.min()) * 1e6


def second_reading(vectors):
    """{figure: value} recomputed from the vectors."""
    out = {}
    for mode in MODES:
        for stem, (vector, what) in PP.items():
            out[f"{stem}_{mode}"] = peak_to_peak(vectors, f"{vector}_{mode}", f"{what}, {mode.replace('_', ' ')}")
        kit = out[f"ipp_kit_{mode}"]
        if kit == 0:
            raise Fail(f"{RAW}: the kit mux's supply current is flat in the window ({mode}): no ratio")
        out[f"ipp_ratio_{mode}"] = out[f"ipp_cmux_{mode}"] / kit
    out["ipp_ratio_clock"] = max(out["ipp_ratio_clock_edge"], out["ipp_ratio_clock_mid"])
    return out


def peak_lines(vectors):
    """Where each trace's largest and least samples of the window fall, against the data and select edges."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from gen_quiet import B_SHIFT, stream
    a, b = stream(0), stream(B_SHIFT)
    out = []
    for mode in MODES:
        for vector, what in [(v, w) for v, w in PP.values()]:
            name = f"{vector}_{mode}"
            if name not in vectors:
                continue
            time, values = vectors[name]
            inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
            t, x = time[inside], values[inside]
            words = []
            for label, k in (("max", int(np.argmax(x))), ("min", int(np.argmin(x)))):
                bit = min(int(math.floor(t[k] * 1e9 + 1e-9)), len(a) - 1)
                ps = (t[k] * 1e9 - bit) * 1e3
                # S0 rises at odd k (k ns, or k + 0.5 ns at mid-bit) and falls at even k
                select = f"S0 {'rises' if bit % 2 else 'falls'}"
                if mode == "clock_mid" and ps >= 500:
                    edges, at = [select], f"{bit}.5 ns"
                else:
                    edges = [f"{n} {s[bit - 1]}->{s[bit]}" for n, s in (("A", a), ("B", b)) if s[bit] != s[bit - 1]]
                    edges += [select] * (mode == "clock_edge")
                    at = f"{bit} ns"
                words.append(f"{label} {x[k] * 1e6:.1f} uA at {t[k] * 1e9:.4f} ns (bit {bit} + {ps:.1f} ps; "
                             f"edges at {at}: {', '.join(edges) or 'none'})")
            out.append(f"quiet_peak: {name} ({what}): " + "; ".join(words))
    return out


def figure_names():
    names = []
    for mode in MODES:
        names += [f"ipp_cmux_{mode}", f"ipp_kit_{mode}", f"ipp_ratio_{mode}", f"ipp_cmux_vee_{mode}", f"ipp_kit_vss_{mode}"]
    return names + ["ipp_ratio_clock"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="second reading of the quiet bench's figures from its raw file")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--peaks", action="store_true",
                        help="print where each trace's largest and least samples fall, and compare nothing")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise Fail("no run folder: give --dir or set SIGNOFF_DIR")
        if not os.path.isdir(args.dir):
            raise Fail(f"{args.dir}: no such folder")
        if args.peaks:
            print("\n".join(peak_lines(read_raw(os.path.join(args.dir, RAW)))))
            return 0
        names = figure_names()
        printed = read_figures(os.path.join(args.dir, LOG), names)
        again = second_reading(read_raw(os.path.join(args.dir, RAW)))
        off = []
        for name in names:
            deck, raw = printed[name], again[name]
            if raw == 0:
                raise Fail(f"the second reading of {name} is 0: no relative difference")
            rel = abs(deck - raw) / abs(raw)
            ok = rel <= TOLERANCE and math.isfinite(rel)
            unit = "" if "ratio" in name else " uA"
            print(f"quiet_check: {name} deck {deck:.6g}{unit} raw {raw:.6g}{unit} off {100 * rel:.3f} % "
                  f"(at most {100 * TOLERANCE:g} %): {'agrees' if ok else 'DIFFERS'}")
            if not ok:
                off.append(name)
        if off:
            raise Fail(f"{len(off)} figure(s) differ from the raw file's by over {100 * TOLERANCE:g} %: {' '.join(off)}")
    except Fail as error:
        print(f"quiet_check: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
