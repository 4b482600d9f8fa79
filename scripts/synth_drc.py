#!/usr/bin/env python3
"""The kit's DRC on bexlay synth's test cases (not cells of the library).

    synth_drc.py [--out DIR] NETLIST [NETLIST ...]
    synth_drc.py [--out DIR] --gds FILE.gds [FILE.gds ...]
    synth_drc.py --report-only FILE.lyrdb [FILE.lyrdb ...]

For the netlists given: one export of their PCell variants into DIR/pcells
(scripts/export_pcells.py through scripts/klayout_run.sh, KLayout's own
TMPDIR), then for each netlist bexlay synth into DIR/CASE/CASE.gds (CASE is
the netlist's file name without .sp) and one run of the kit's run_drc.py on
that GDS: --no_density --mp=1 --run_mode=flat, --density_thr=THREADS KLayout
threads (default 2), its own TMPDIR in DIR/CASE, KLAYOUT_PATH at the kit's
klayout folder, run with $PYTHON_EXE or python3, top cell the one top cell
of the GDS. --gds skips export and synth and runs the deck on a GDS as it is.

A run counts only if run_drc.py exits 0 or 1, prints no Traceback, prints
"Total DRC Run time", and each of its two decks (main, sg13g2_maximal) left
a log that says "completed in"; it must leave exactly one report database
(.lyrdb), and its exit status must agree with the report (1 with markers,
0 without).

Each report database is read with the standard library: the XML must parse,
be a KLayout report database with categories, cells and items, and every
item must name a category the report declares and carry at least one value
that is an edge pair, polygon, box or edge of numbers.

Prints one line per case: pass or FAIL, the number of markers per rule, the
run time of run_drc.py (and of synth). --report-only judges hand-written or
kept report databases as cases, without running anything.

Exit status: 0 when every case ran and has no marker; 1 when a case has a
marker; 2 when a case cannot run or be read (a missing netlist, GDS, tool or
kit, a failed export or synth, a deck that crashed or did not reach its end,
a missing or garbled report) - this wins over 1.
"""

import argparse
import os
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("main", "sg13g2_maximal")   # the decks run_drc.py runs with --no_density


class Fail(Exception):
    """A case that cannot run, or a report that cannot be read."""


# --------------------------------------------------------------------------
# Report databases
# --------------------------------------------------------------------------

NUM = r"-?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"
PT = rf"{NUM}\s*,\s*{NUM}"
PTS = rf"{PT}(?:\s*;\s*{PT})*"
EDGE = rf"\(\s*{PT}\s*;\s*{PT}\s*\)"
VALUE = {
    "edge-pair": rf"{EDGE}\s*[|/]\s*{EDGE}",
    "polygon": rf"\(\s*{PTS}(?:\s*/\s*{PTS})*\s*\)",
    "box": EDGE,
    "edge": EDGE,
}


def value_ok(text):
    """True when a marker value is an edge pair, polygon, box or edge of
    numbers (the shapes the kit's deck writes), as scripts/rule_probe.py
    reads them."""
    m = re.fullmatch(r"(edge-pair|polygon|box|edge):\s*(.+)", (text or "").strip(), re.S)
    return bool(m) and re.fullmatch(VALUE[m.group(1)], m.group(2).strip()) is not None


def open_lyrdb(path):
    """-> (top cell, set of rule names, <cells>, <items>) of a KLayout report
    database; raises Fail on a missing or garbled one. Also the rule probe's
    reader (scripts/rule_probe.py)."""
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such report database")
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise Fail(f"{path}: not a readable report database: {e}")
    if root.tag != "report-database":
        raise Fail(f"{path}: not a KLayout report database (root <{root.tag}>)")
    cats_el, cells_el, items_el = root.find("categories"), root.find("cells"), root.find("items")
    if cats_el is None or cells_el is None or items_el is None:
        raise Fail(f"{path}: report database without categories, cells or items")

    def walk(el, prefix=""):
        out = set()
        for c in el.findall("category"):
            full = prefix + (c.findtext("name") or "").strip()
            out.add(full)
            sub = c.find("categories")
            if sub is not None:
                out |= walk(sub, full + ".")
        return out

    return (root.findtext("top-cell") or "").strip(), walk(cats_el), cells_el, items_el


def read_lyrdb(path):
    """-> (top cell, {rule: number of markers}); raises Fail on a missing or
    garbled report database."""
    top, cats, _cells_el, items_el = open_lyrdb(path)
    if not cats:
        raise Fail(f"{path}: report database without a rule (no category): the deck ran no rule")
    counts = {}
    for n, it in enumerate(items_el.findall("item")):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise Fail(f"{path}: marker {n + 1}: no rule name")
        if cat not in cats:
            raise Fail(f"{path}: marker {n + 1}: rule {cat} is not a category of the report")
        vals = it.find("values")
        if vals is None or not vals.findall("value"):
            raise Fail(f"{path}: marker {n + 1} ({cat}): no value")
        for v in vals.findall("value"):
            if not value_ok(v.text):
                raise Fail(f"{path}: marker {n + 1} ({cat}): value {(v.text or '').strip()!r} cannot be parsed")
        counts[cat] = counts.get(cat, 0) + 1
    return top, counts


# --------------------------------------------------------------------------
# GDS top cell (GDSII records: BGNSTR/STRNAME define a cell, SNAME and
# AREF's SNAME place one)
# --------------------------------------------------------------------------

def gds_top_cells(path):
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise Fail(f"{path}: cannot read the GDS: {e.strerror}")
    defined, used = [], set()
    pos = 0
    ended = False
    while pos + 4 <= len(data):
        length, rtype = struct.unpack(">HB", data[pos:pos + 3])
        if length < 4 or pos + length > len(data):
            raise Fail(f"{path}: not a GDS file (bad record at byte {pos})")
        body = data[pos + 4:pos + length]
        if rtype == 0x06:          # STRNAME
            defined.append(body.rstrip(b"\0").decode("ascii", "replace"))
        elif rtype == 0x12:        # SNAME
            used.add(body.rstrip(b"\0").decode("ascii", "replace"))
        elif rtype == 0x04:        # ENDLIB
            ended = True
            break
        pos += length
    if not ended:
        raise Fail(f"{path}: not a complete GDS file (no ENDLIB record)")
    return [c for c in defined if c not in used]


# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

def kit_dir():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def run_kit_runner(kind, gds, case_dir, timeout, arguments):
    """One run of the kit's KLayout runner run_KIND.py (KIND drc or lvs) on
    gds, shared with scripts/synth_lvs.py: the runner must be in the kit,
    klayout and the Python ($PYTHON_EXE or python3) on PATH, and the GDS
    must hold one top cell. The run folder case_dir/KIND is made afresh, the
    runner gets its own TMPDIR in case_dir (removed after) and KLAYOUT_PATH
    at the kit's klayout folder, and writes its output to
    case_dir/run_KIND.log. arguments(top, run_dir) gives the runner's
    arguments. -> (top, run_dir, log, exit status, seconds)."""
    name = f"run_{kind}.py"
    kit = kit_dir()
    deck = os.path.join(kit, "libs.tech", "klayout", "tech", kind, name)
    if not os.path.isfile(deck):
        raise Fail(f"no kit {kind.upper()} runner at {deck} (set PDK_ROOT)")
    if shutil.which("klayout") is None:
        raise Fail(f"klayout is not on PATH ({name} runs `klayout -b`)")
    python = os.environ.get("PYTHON_EXE") or "python3"
    if shutil.which(python) is None:
        raise Fail(f"no Python to run {name}: {python}")
    tops = gds_top_cells(gds)
    if len(tops) != 1:
        raise Fail(f"{gds}: {len(tops)} top cells ({', '.join(tops) or 'none'}), expected one")
    top = tops[0]
    run_dir = os.path.join(case_dir, kind)
    if os.path.exists(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    tmp = tempfile.mkdtemp(prefix="tmp.", dir=case_dir)
    env = dict(os.environ, TMPDIR=tmp, KLAYOUT_PATH=os.path.join(kit, "libs.tech", "klayout"))
    log = os.path.join(case_dir, f"run_{kind}.log")
    t0 = time.monotonic()
    try:
        with open(log, "w", encoding="utf-8") as lf:
            proc = subprocess.run([python, deck, *arguments(top, run_dir)], stdout=lf, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Fail(f"{name} ran past {timeout} s (log {log})")
    except OSError as e:
        raise Fail(f"cannot start {name}: {e}")
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return top, run_dir, log, proc.returncode, time.monotonic() - t0


def run_deck(gds, case_dir, threads, timeout, run_mode="flat"):
    """One run of the kit's run_drc.py on gds -> (report path, top cell, exit status, seconds).

    Also the rule probe's runner (scripts/rule_probe.py).
    """
    top, run_dir, log, status, seconds = run_kit_runner(
        "drc", gds, case_dir, timeout,
        lambda top, run_dir: [f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={top}", "--no_density", "--mp=1",
                              f"--density_thr={threads}", f"--run_mode={run_mode}"])
    try:
        return check_run(gds, top, run_dir, log, status), top, status, seconds
    except Fail as e:
        raise Fail(f"{e}; run_drc.py {seconds:.1f} s")


def check_run(gds, top, run_dir, log, returncode):
    """The checks that a run_drc.py run reached its end -> its report path."""
    with open(log, encoding="utf-8", errors="replace") as lf:
        text = lf.read()
    # run_drc.py exits 1 both for markers and for a crash: the run counts
    # only if it reached its end and both decks finished.
    if returncode not in (0, 1) or "Traceback" in text or "Total DRC Run time" not in text:
        raise Fail(f"run_drc.py did not reach its end (exit {returncode}); see {log}")
    for bad in ("generated an exception", "did not generate any result database", "Failed to parse"):
        if bad in text:
            raise Fail(f"run_drc.py: \"{bad}\" in {log}")
    stem = os.path.splitext(os.path.basename(gds))[0]
    for n in DECKS:
        p = os.path.join(run_dir, f"{stem}_{top}_{n}.log")
        try:
            with open(p, encoding="utf-8", errors="replace") as f:
                t = f.read()
        except OSError:
            raise Fail(f"run_drc.py left no log of the {n} deck ({p})")
        if "completed in" not in t:
            raise Fail(f"the {n} deck did not complete (see {p})")
    dbs = sorted(os.path.join(run_dir, f) for f in os.listdir(run_dir) if f.endswith(".lyrdb"))
    if len(dbs) != 1:
        raise Fail(f"run_drc.py left {len(dbs)} report databases in {run_dir}, expected the one merged report")
    return dbs[0]


def export_pcells(netlists, out_dir):
    """One export of the netlists' PCell variants into out_dir/pcells."""
    pcells = os.path.join(out_dir, "pcells")
    os.makedirs(pcells, exist_ok=True)
    log = os.path.join(out_dir, "export_pcells.log")
    cmd = ["bash", os.path.join(ROOT, "scripts", "klayout_run.sh"), pcells, "-zz",
           "-r", os.path.join(ROOT, "scripts", "export_pcells.py"),
           "-rd", f"out={pcells}", "-rd", "netlists=" + " ".join(netlists)]
    t0 = time.monotonic()
    with open(log, "w", encoding="utf-8") as lf:
        rc = subprocess.run(cmd, stdout=lf, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    seconds = time.monotonic() - t0
    if rc != 0:
        with open(log, encoding="utf-8", errors="replace") as lf:
            last = " ".join(lf.read().strip().splitlines()[-2:])
        raise Fail(f"export of the PCell variants failed (exit {rc}): {last} (log {log})")
    return pcells, seconds


def synth(bexlay, netlist, pcells, gds, rules, frame, case_dir):
    log = os.path.join(case_dir, "synth.log")
    cmd = [bexlay, "synth", netlist, "--rules", rules, "--frame", frame, "--pcells", pcells, "--out", gds]
    t0 = time.monotonic()
    with open(log, "w", encoding="utf-8") as lf:
        rc = subprocess.run(cmd, stdout=lf, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    seconds = time.monotonic() - t0
    if rc != 0 or not os.path.isfile(gds):
        with open(log, encoding="utf-8", errors="replace") as lf:
            last = " ".join(lf.read().strip().splitlines()[-2:])
        raise Fail(f"bexlay synth failed (exit {rc}): {last} (log {log})")
    return seconds


# --------------------------------------------------------------------------

def marker_text(counts):
    n = sum(counts.values())
    text = f"{n} {'marker' if n == 1 else 'markers'}"
    if counts:
        text += " (" + ", ".join(f"{r} x{counts[r]}" for r in sorted(counts)) + ")"
    return text


def judge(name, lyrdb, extra=""):
    """-> (status, line) for one report database."""
    top, counts = read_lyrdb(lyrdb)
    status = 1 if counts else 0
    line = f"{name}: {'FAIL' if counts else 'pass'}, {marker_text(counts)}{extra}"
    return status, top, counts, line


def summary(n, clean, marked, failed_run):
    return (f"synth_drc: {n} {'case' if n == 1 else 'cases'}, {clean} clean, {marked} with markers, "
            f"{failed_run} could not run or be read")


def case_name(path, ext):
    base = os.path.basename(path)
    return base[:-len(ext)] if base.endswith(ext) else base


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("inputs", nargs="+", metavar="FILE", help="netlists (default), GDS files (--gds) "
                    "or report databases (--report-only)")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--gds", action="store_true", help="the inputs are GDS files: no export, no synth")
    mode.add_argument("--report-only", action="store_true",
                      help="the inputs are report databases (.lyrdb): judge them, run nothing")
    ap.add_argument("--out", default=os.path.join("build", "synth_drc"), help="run folder (default build/synth_drc)")
    ap.add_argument("--bexlay", default=os.environ.get("BEXLAY") or os.path.join(ROOT, "build", "cmake", "bexlay"))
    ap.add_argument("--rules", default=os.path.join(ROOT, "rules", "sg13g2.json"))
    ap.add_argument("--frame", default=os.path.join(ROOT, "frames", "tall.json"))
    ap.add_argument("--threads", type=int, default=2, help="KLayout threads of each deck run (default 2)")
    ap.add_argument("--timeout", type=int, default=900, help="seconds before a deck run counts as failed")
    a = ap.parse_args(argv)
    if a.threads < 1 or a.timeout < 1:
        ap.error("--threads and --timeout must be at least 1")

    worst = 0
    failed_run = 0
    marked = 0
    clean = 0

    def cannot(name, why):
        nonlocal worst, failed_run
        failed_run += 1
        worst = 2
        print(f"{name}: FAIL, cannot {'read' if a.report_only else 'run'}: {why}", flush=True)

    if a.report_only:
        for p in a.inputs:
            name = case_name(p, ".lyrdb")
            try:
                status, _, _, line = judge(name, p)
            except Fail as e:
                cannot(name, e)
                continue
            print(line, flush=True)
            worst = max(worst, status)
            marked += status == 1
            clean += status == 0
        print(summary(len(a.inputs), clean, marked, failed_run))
        return worst

    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    ext = ".gds" if a.gds else ".sp"
    cases = []   # (name, input path)
    for p in a.inputs:
        name = case_name(p, ext)
        if not os.path.isfile(p):
            cannot(name, f"no such {'GDS' if a.gds else 'netlist'} {p}")
        else:
            cases.append((name, os.path.abspath(p)))
    if len({n for n, _ in cases}) != len(cases):
        for n, _ in cases:
            cannot(n, "two inputs with one case name (file name)")
        cases = []

    pcells = None
    if cases and not a.gds:
        try:
            if not (os.path.isfile(a.bexlay) and os.access(a.bexlay, os.X_OK)):
                raise Fail(f"bexlay binary not found or not executable: {a.bexlay}")
            pcells, secs = export_pcells([p for _, p in cases], out)
            print(f"synth_drc: PCell variants of {len(cases)} netlists exported to {pcells} in {secs:.1f} s", flush=True)
        except Fail as e:
            for n, _ in cases:
                cannot(n, e)
            cases = []

    for name, path in cases:
        case_dir = os.path.join(out, name)
        secs = None
        try:
            os.makedirs(case_dir, exist_ok=True)
            extra = ""
            if a.gds:
                gds = path
            else:
                gds = os.path.join(case_dir, name + ".gds")
                if os.path.exists(gds):
                    os.remove(gds)
                s = synth(a.bexlay, path, pcells, gds, os.path.abspath(a.rules), os.path.abspath(a.frame), case_dir)
                extra = f"; synth {s:.2f} s"
            lyrdb, top, rc, secs = run_deck(gds, case_dir, a.threads, a.timeout)
            status, rtop, counts, line = judge(name, lyrdb, f"; run_drc.py {secs:.1f} s{extra}")
            if rtop != top:
                raise Fail(f"{lyrdb}: report of top cell {rtop!r}, the run was on {top!r}")
            if (rc == 1) != bool(counts):
                raise Fail(f"run_drc.py exit {rc} but the report has {marker_text(counts)} ({lyrdb})")
        except Fail as e:
            cannot(name, f"{e}; run_drc.py {secs:.1f} s" if secs is not None else e)
            continue
        print(line, flush=True)
        worst = max(worst, status)
        marked += status == 1
        clean += status == 0
    print(summary(len(a.inputs), clean, marked, failed_run))
    return worst


if __name__ == "__main__":
    sys.exit(main())
