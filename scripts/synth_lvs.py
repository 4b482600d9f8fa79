#!/usr/bin/env python3
"""The kit's KLayout LVS on bexlay synth's test cases, each against its own netlist.

    synth_lvs.py [--out DIR] NETLIST [NETLIST ...]
    synth_lvs.py [--out DIR] --gds FILE.gds --reference NETLIST
    synth_lvs.py --report-only FILE.lvsdb [FILE.lvsdb ...]

For the netlists given: one export of their PCell variants into DIR/pcells
and bexlay synth into DIR/CASE/CASE.gds (scripts/synth_drc.py's steps), then
one run of the kit's run_lvs.py (libs.tech/klayout/tech/lvs) on that GDS
with the case netlist as the reference: --run_mode=flat, top cell the GDS's
one top cell, its own TMPDIR in DIR/CASE, KLAYOUT_PATH at the kit's klayout
folder, run with $PYTHON_EXE or python3. --gds runs one GDS as it is
against the netlist --reference names (no export, no synth).

Two steps fit the case to the kit's deck, and the run prints both:
  - the reference: the deck's reader takes the kit's devices as M, Q, R and
    C elements (the xschem symbols' lvs_format), so each X line of a kit
    device becomes one (DIR/CASE/CASE.cdl): sg13_lv_nmos as M with its w,
    l, ng, m; npn13G2 as Q with le, we (the drawn 0.9u and 0.07u where the
    netlist gives none), Nx and m=1, as the deck extracts it; rppd and rsil
    as R with w, l, b, m; cap_cmim as C with w, l, m. Any other line is
    kept as written.
  - the labels: bexlay writes each pin's label on the pin purpose of its
    metal (Metal1 8/2, Metal2 10/2, Metal3 30/2), the deck reads labels on
    the text purpose (8/25, 10/25, 30/25) only. The run's GDS
    (DIR/CASE/CASE_lvs.gds) is the case's GDS with each such label copied,
    at its place, onto the text purpose; nothing else changes.

A run counts only if run_lvs.py exits 0, prints no Traceback, and leaves
the deck's log (lvs/CASE_lvs.log) with exactly one verdict,
"Congratulations! Netlists match." or "Netlists don't match", and one report
database (.lvsdb). The report is read with the standard library: it must
start "#%lvsdb-klayout", its parentheses must balance, and it must hold a
cross-reference (Z or xref) with a circuit pair (X or circuit) for the top
cell. The report's verdict: a match when every circuit pair has the status
match (1) and no log entry of the report is an error (E); anything else is
a mismatch, which the report's log entries and the count of unmatched nets,
devices and pins name. The log's verdict and the report's must agree.

Prints one line per case: pass or FAIL, what did not match, the run time of
run_lvs.py (and of synth). --report-only judges kept or hand-written report
databases as cases, without running anything.

Exit status: 0 when every case matches; 1 when a case does not match; 2 when
a case cannot run or be read (a missing netlist, GDS, tool or kit, a failed
export or synth, a deck that crashed or gave no verdict, a missing or
garbled report, a log and a report that disagree) - this wins over 1.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import synth_drc  # noqa: E402  (export_pcells, synth, gds_top_cells, Fail)
from spice_statements import statements  # noqa: E402

ROOT = synth_drc.ROOT
Fail = synth_drc.Fail

MATCH_LOG = "Congratulations! Netlists match."
MISMATCH_LOG = "Netlists don't match"


# --------------------------------------------------------------------------
# Report databases (.lvsdb)
# --------------------------------------------------------------------------

TOKEN = re.compile(r"""\s+|#[^\n]*|\(|\)|'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|[^\s()'"#]+""", re.S)

# Status words of a cross-reference entry, short and long form.
MATCH = {"1", "match"}
NOT_MATCHED = {"0": "mismatch", "mismatch": "mismatch", "X": "no match", "nomatch": "no match",
               "W": "match with warning", "warning": "match with warning", "S": "skipped", "skipped": "skipped"}
SEVERITY = {"E": "error", "error": "error", "W": "warning", "warning": "warning", "I": "info", "info": "info"}
KIND = {"N": "net", "net": "net", "P": "pin", "pin": "pin", "D": "device", "device": "device",
        "X": "subcircuit", "circuit": "subcircuit"}


def parse_tree(text, path):
    """-> list of items: a word (str) or a node (key, [items]). 'word(' opens
    a node; '(' alone opens one with no key (an empty name '()')."""
    stack = [("", [])]
    pending = None   # a word that may be the key of a node that '(' opens
    for m in TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("#"):
            if pending is not None:
                stack[-1][1].append(pending)
                pending = None
            continue
        if t == "(":
            stack.append((pending or "", []))
            pending = None
        elif t == ")":
            if pending is not None:
                stack[-1][1].append(pending)
                pending = None
            if len(stack) == 1:
                raise Fail(f"{path}: unbalanced ')' at byte {m.start()}")
            node = stack.pop()
            stack[-1][1].append(node)
        else:
            if pending is not None:
                stack[-1][1].append(pending)
            pending = t
    if pending is not None:
        stack[-1][1].append(pending)
    if len(stack) != 1:
        raise Fail(f"{path}: {len(stack) - 1} '(' not closed: the report is cut off")
    if sum(len(m.group(0)) for m in TOKEN.finditer(text)) != len(text):
        raise Fail(f"{path}: characters that are no part of the report database format")
    return stack[0][1]


def nodes(items, *keys):
    return [i for i in items if isinstance(i, tuple) and i[0] in keys]


def unquote(word):
    if len(word) >= 2 and word[0] == word[-1] and word[0] in "'\"":
        return re.sub(r"\\(.)", r"\1", word[1:-1])
    return word


def read_lvsdb(path):
    """-> (matched, [circuit pair names], [what did not match]); raises Fail
    on a missing or garbled report database."""
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such report database")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise Fail(f"{path}: cannot read the report database: {e}")
    if not text.startswith("#%lvsdb-klayout"):
        raise Fail(f"{path}: not a KLayout LVS report database (no '#%lvsdb-klayout' first line)")
    tree = parse_tree(text, path)
    xrefs = nodes(tree, "Z", "xref")
    if len(xrefs) != 1:
        raise Fail(f"{path}: {len(xrefs)} cross-references (Z), expected one: no comparison in the report")
    pairs = nodes(xrefs[0][1], "X", "circuit")
    if not pairs:
        raise Fail(f"{path}: the cross-reference holds no circuit pair")
    names, misses = [], []
    for key, items in pairs:
        heads = [i for i in items if not (isinstance(i, tuple) and i[0])]
        if len(heads) < 3 or not isinstance(heads[2], str):
            raise Fail(f"{path}: a circuit pair without two names and a status")

        def name(i):
            return unquote(i) if isinstance(i, str) else "(none)"
        pair = f"{name(heads[0])}/{name(heads[1])}"
        names.append((name(heads[0]), name(heads[1])))
        status = heads[2]
        if status not in MATCH and status not in NOT_MATCHED:
            raise Fail(f"{path}: circuit pair {pair}: unknown status {status!r}")
        if status not in MATCH:
            misses.append(f"{pair}: {NOT_MATCHED[status]}")
        for _, log in nodes(items, "L", "log"):
            for _, entry in nodes(log, "M", "entry"):
                sev = next((i for i in entry if isinstance(i, str)), None)
                if sev not in SEVERITY:
                    raise Fail(f"{path}: circuit pair {pair}: a log entry of unknown severity {sev!r}")
                desc = nodes(entry, "B", "description")
                words = [unquote(w) for w in (desc[0][1] if desc else []) if isinstance(w, str)]
                if SEVERITY[sev] == "error":
                    misses.append(f"{pair}: {' '.join(words) or 'an error'}")
        # Nets, pins, devices and subcircuits that did not match.
        counts = {}
        for _, inner in nodes(items, "Z", "xref"):
            for k, entry in inner:
                if k not in KIND:
                    continue
                st = [i for i in entry if isinstance(i, str)]
                st = st[-1] if st else None
                if st in NOT_MATCHED:
                    counts[KIND[k]] = counts.get(KIND[k], 0) + 1
        for k in sorted(counts):
            misses.append(f"{pair}: {counts[k]} {k}{'s' if counts[k] != 1 else ''} not matched")
    return not misses, names, misses


def judge_report(name, lvsdb, extra=""):
    """-> (status, names, line) for one report database."""
    matched, names, misses = read_lvsdb(lvsdb)
    if matched:
        return 0, names, f"{name}: pass, netlists match{extra}"
    shown = "; ".join(misses[:6]) + (f"; and {len(misses) - 6} more" if len(misses) > 6 else "")
    return 1, names, f"{name}: FAIL, netlists do not match: {shown}{extra}"


# --------------------------------------------------------------------------
# The reference netlist and the labels
# --------------------------------------------------------------------------

def reference(netlist):
    """The case netlist in the form the kit's LVS reader takes (see the module text)."""
    try:
        with open(netlist, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise Fail(f"cannot read {netlist}: {e}")
    out = [f"* The reference for the kit's KLayout LVS, written by scripts/synth_lvs.py from {netlist}."]
    try:
        found = [(words[0][1] if words else 0, [w for w, _ in words]) for words in statements(text)]
    except ValueError as e:
        raise Fail(f"{netlist}: {e}")
    for number, words in found:
        if not words:
            continue
        head = words[0]
        if head.lower().startswith(".end") and not head.lower().startswith(".ends"):
            break
        if head[0] not in "Xx":
            out.append(" ".join(words))
            continue
        first = next((i for i, w in enumerate(words) if "=" in w), len(words))
        model, nets = words[first - 1], words[1:first - 1]
        params = {}
        for w in words[first:]:
            k, v = w.split("=", 1)
            params[k.lower()] = v
        name = head[1:] or head

        def p(*keys):
            return " ".join(f"{k}={params[k.lower()]}" for k in keys if k.lower() in params)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            out.append(f"M{name} {' '.join(nets)} {model} {p('w', 'l', 'ng', 'm')}".rstrip())
        elif model == "npn13G2":
            le, we = params.get("le", "0.9u"), params.get("we", "0.07u")
            out.append(f"Q{name} {' '.join(nets)} npn13G2 le={le} we={we} Nx={params.get('nx', '1')} m=1")
        elif model in ("rppd", "rsil"):
            out.append(f"R{name} {' '.join(nets)} {model} {p('w', 'l', 'b')} m={params.get('m', '1')}")
        elif model == "cap_cmim":
            out.append(f"C{name} {' '.join(nets)} cap_cmim {p('w', 'l')} m={params.get('m', '1')}")
        else:
            out.append(" ".join(words))
    return "\n".join(out) + "\n"


def copy_labels(gds, out, case_dir):
    """Writes gds to out with every label of a pin purpose (datatype 2) of
    Metal1, Metal2 or Metal3 copied onto the text purpose (25) -> count."""
    script = os.path.join(case_dir, "copy_labels.py")
    with open(script, "w", encoding="utf-8") as f:
        f.write(
            "import sys\n"
            "import klayout.db as kdb\n"
            "ly = kdb.Layout()\n"
            "ly.read(sys.argv[1])\n"
            "n = 0\n"
            "for li in list(ly.layer_indexes()):\n"
            "    info = ly.get_info(li)\n"
            "    if info.datatype != 2 or info.layer not in (8, 10, 30):\n"
            "        continue\n"
            "    dst = ly.layer(info.layer, 25)\n"
            "    for cell in ly.each_cell():\n"
            "        for s in cell.shapes(li).each(kdb.Shapes.STexts):\n"
            "            cell.shapes(dst).insert(s.text)\n"
            "            n += 1\n"
            "ly.write(sys.argv[2])\n"
            "print(n)\n")
    tmp = tempfile.mkdtemp(prefix="tmp.", dir=case_dir)
    env = dict(os.environ, TMPDIR=tmp)
    try:
        proc = subprocess.run([sys.executable, script, gds, out], capture_output=True, text=True, env=env,
                              stdin=subprocess.DEVNULL)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if proc.returncode != 0 or not os.path.isfile(out):
        raise Fail(f"cannot copy the labels of {gds}: {proc.stderr.strip().splitlines()[-1:] or proc.returncode}")
    return int(proc.stdout.strip() or 0)


# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

def run_lvs(gds, netlist, case_dir, timeout):
    """One run of the kit's run_lvs.py -> (report path, log verdict, top cell, seconds),
    through synth_drc.run_kit_runner (the same runner set-up as run_drc.py's)."""
    top, run_dir, log, status, seconds = synth_drc.run_kit_runner(
        "lvs", gds, case_dir, timeout,
        lambda top, run_dir: [f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run_dir}", f"--topcell={top}",
                              "--run_mode=flat"])
    try:
        lvsdb, verdict = check_run(gds, run_dir, log, status)
    except Fail as e:
        raise Fail(f"{e}; run_lvs.py {seconds:.1f} s")
    return lvsdb, verdict, top, seconds


def check_run(gds, run_dir, log, returncode):
    """The checks that a run_lvs.py run reached its end -> (report, log verdict)."""
    with open(log, encoding="utf-8", errors="replace") as lf:
        text = lf.read()
    if returncode != 0 or "Traceback" in text:
        raise Fail(f"run_lvs.py did not reach its end (exit {returncode}); see {log}")
    stem = os.path.basename(gds).split(".")[0]
    deck_log = os.path.join(run_dir, f"{stem}.log")
    try:
        with open(deck_log, encoding="utf-8", errors="replace") as f:
            t = f.read()
    except OSError:
        raise Fail(f"run_lvs.py left no log of the deck ({deck_log})")
    said = [v for v, s in ((True, MATCH_LOG), (False, MISMATCH_LOG)) if s in t]
    if len(said) != 1:
        raise Fail(f"the deck's log gives {'no' if not said else 'two'} verdict ({deck_log})")
    dbs = sorted(os.path.join(run_dir, f) for f in os.listdir(run_dir) if f.endswith(".lvsdb"))
    if len(dbs) != 1:
        raise Fail(f"run_lvs.py left {len(dbs)} report databases in {run_dir}, expected one")
    return dbs[0], said[0]


def summary(n, matched, mismatched, failed_run):
    return (f"synth_lvs: {n} {'case' if n == 1 else 'cases'}, {matched} matched, {mismatched} not matched, "
            f"{failed_run} could not run or be read")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("inputs", nargs="+", metavar="FILE",
                    help="netlists (default), one GDS (--gds) or report databases (--report-only)")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--gds", action="store_true", help="the input is one GDS, run against --reference")
    mode.add_argument("--report-only", action="store_true",
                      help="the inputs are report databases (.lvsdb): judge them, run nothing")
    ap.add_argument("--reference", help="with --gds: the netlist to compare the GDS with")
    ap.add_argument("--out", default=os.path.join("build", "synth_lvs"), help="run folder (default build/synth_lvs)")
    ap.add_argument("--bexlay", default=os.environ.get("BEXLAY") or os.path.join(ROOT, "build", "cmake", "bexlay"))
    ap.add_argument("--rules", default=os.path.join(ROOT, "rules", "sg13g2.json"))
    ap.add_argument("--frame", default=os.path.join(ROOT, "frames", "tall.json"))
    ap.add_argument("--timeout", type=int, default=900, help="seconds before a deck run counts as failed")
    a = ap.parse_args(argv)
    if a.timeout < 1:
        ap.error("--timeout must be at least 1")
    if a.gds and (len(a.inputs) != 1 or not a.reference):
        ap.error("--gds takes one GDS and --reference NETLIST")
    if a.reference and not a.gds:
        ap.error("--reference goes with --gds")

    worst = 0
    counts = {"failed": 0, "matched": 0, "mismatched": 0}

    def cannot(name, why):
        nonlocal worst
        counts["failed"] += 1
        worst = 2
        print(f"{name}: FAIL, cannot {'read' if a.report_only else 'run'}: {why}", flush=True)

    def verdict(status, line):
        nonlocal worst
        print(line, flush=True)
        worst = max(worst, status)
        counts["matched" if status == 0 else "mismatched"] += 1

    if a.report_only:
        for p in a.inputs:
            name = synth_drc.case_name(p, ".lvsdb")
            try:
                status, _, line = judge_report(name, p)
            except Fail as e:
                cannot(name, e)
                continue
            verdict(status, line)
        print(summary(len(a.inputs), counts["matched"], counts["mismatched"], counts["failed"]))
        return worst

    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    cases = []   # (name, GDS or netlist, reference netlist)
    if a.gds:
        name = synth_drc.case_name(a.inputs[0], ".gds")
        for what, p in (("GDS", a.inputs[0]), ("netlist", a.reference)):
            if not os.path.isfile(p):
                cannot(name, f"no such {what} {p}")
                break
        else:
            cases.append((name, os.path.abspath(a.inputs[0]), os.path.abspath(a.reference)))
    else:
        for p in a.inputs:
            name = synth_drc.case_name(p, ".sp")
            if not os.path.isfile(p):
                cannot(name, f"no such netlist {p}")
            else:
                cases.append((name, os.path.abspath(p), os.path.abspath(p)))
        if len({n for n, _, _ in cases}) != len(cases):
            for n, _, _ in cases:
                cannot(n, "two inputs with one case name (file name)")
            cases = []

    pcells = None
    if cases and not a.gds:
        try:
            if not (os.path.isfile(a.bexlay) and os.access(a.bexlay, os.X_OK)):
                raise Fail(f"bexlay binary not found or not executable: {a.bexlay}")
            pcells, secs = synth_drc.export_pcells([p for _, p, _ in cases], out)
            print(f"synth_lvs: PCell variants of {len(cases)} netlists exported to {pcells} in {secs:.1f} s", flush=True)
        except Fail as e:
            for n, _, _ in cases:
                cannot(n, e)
            cases = []

    for name, path, ref in cases:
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
                s = synth_drc.synth(a.bexlay, path, pcells, gds, os.path.abspath(a.rules), os.path.abspath(a.frame),
                                    case_dir)
                extra = f"; synth {s:.2f} s"
            cdl = os.path.join(case_dir, name + ".cdl")
            with open(cdl, "w", encoding="utf-8") as f:
                f.write(reference(ref))
            run_gds = os.path.join(case_dir, name + "_lvs.gds")
            labels = copy_labels(gds, run_gds, case_dir)
            lvsdb, said, top, secs = run_lvs(run_gds, cdl, case_dir, a.timeout)
            status, names, line = judge_report(
                name, lvsdb, f"; {labels} labels copied to the text purpose; run_lvs.py {secs:.1f} s{extra}")
            if not any(lay.lower() == top.lower() for lay, _ in names):
                raise Fail(f"{lvsdb}: no circuit pair for the top cell {top}")
            if said != (status == 0):
                raise Fail(f"the deck's log says {'match' if said else 'no match'}, its report {lvsdb} "
                           f"{'match' if status == 0 else 'no match'}")
        except Fail as e:
            cannot(name, f"{e}; run_lvs.py {secs:.1f} s" if secs is not None else e)
            continue
        verdict(status, line)
    print(summary(len(a.inputs), counts["matched"], counts["mismatched"], counts["failed"]))
    return worst


if __name__ == "__main__":
    sys.exit(main())
