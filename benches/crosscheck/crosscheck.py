#!/usr/bin/env python3
"""Re-run the plain-ngspice cross-checks of docs/bias.md and docs/corners_case.md.

    python3 benches/crosscheck/crosscheck.py [--figures FILE] [--run DIR] [--ngspice PROG]
                                             [--timeout SECONDS]

The figures file (default benches/crosscheck/figures.txt) has one compared
figure a line:

    DECK  FIGURE  EXPECTED  TOLERANCE  SOURCE...

DECK is an ngspice deck, relative to the figures file's folder. FIGURE is a
name the deck prints as "FIGURE = NUMBER", or ROW.COLUMN for a deck that
prints a table: a header line "corner COL1 COL2 ..." and rows "ROW V1 V2 ...".
EXPECTED is a number (the doc's figure or a hand figure) or =DECK:FIGURE (a
figure of another run). TOLERANCE is absolute, in the figure's unit, or N%
of EXPECTED; a figure passes if |got - expected| <= tolerance. SOURCE is
free text (where the expected figure comes from).

Each deck runs once, in the order of first mention, as `ngspice -b DECK` with
the run folder (default build/crosscheck) as working directory. The decks
stay where they are, since their includes are relative to them; ngspice
reads .spiceinit from its working directory, so the kit's one
($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit) is copied into the run
folder; PDK is set to ihp-sg13g2. One process at a time, one thread each.
Each run's output goes to RUN/DECKNAME.out. The run folder is emptied first;
an existing, non-empty folder without the mark file .crosscheck-run (left
by an earlier run) is refused.

A figure misses if it is out of tolerance, not printed, printed twice, or
not a finite number; every figure of a deck misses if ngspice exits
non-zero, times out (--timeout, default 120 s; an op run takes about
0.2 s), or prints a line with "error" or starting with "warning".
Exit status: 0 when every figure passed, 1 when any missed, 2 when the
check cannot start (bad arguments, a garbled figures file, no kit, no
ngspice, a missing deck).
"""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT = "ihp-sg13g2"

NAME_VALUE = re.compile(r"^(\S+) =(.*)$")
BAD_LINE = re.compile(r"(?i)(\berror\b|^\s*warning)")


class Setup(Exception):
    """The check cannot start."""


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(path):
    rows = []
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as err:
        raise Setup(f"cannot read the figures file {path}: {err.strerror}")
    for n, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 4)
        if len(parts) < 5:
            raise Setup(f"{path}:{n}: figure line not understood (want DECK FIGURE EXPECTED TOLERANCE SOURCE): {text}")
        deck, figure, expected, tol, source = parts
        if expected.startswith("="):
            ref = expected[1:].split(":")
            if len(ref) != 2 or not ref[0] or not ref[1]:
                raise Setup(f"{path}:{n}: reference not understood (want =DECK:FIGURE): {expected}")
            expected = (ref[0], ref[1])
        else:
            value = number(expected)
            if value is None:
                raise Setup(f"{path}:{n}: expected figure not a number: {expected}")
            expected = value
        if tol.endswith("%"):
            value = number(tol[:-1])
            tol = None if value is None or value < 0 else ("%", value)
        else:
            value = number(tol)
            tol = None if value is None or value < 0 else ("abs", value)
        if tol is None:
            raise Setup(f"{path}:{n}: tolerance not understood (want a number >= 0 or N%): {parts[3]}")
        rows.append({"line": n, "deck": deck, "figure": figure, "expected": expected,
                     "tol": tol, "source": source})
    if not rows:
        raise Setup(f"{path}: no figures")
    for row in rows:
        if isinstance(row["expected"], tuple):
            ref_deck, ref_fig = row["expected"]
            if not any(r["deck"] == ref_deck and r["figure"] == ref_fig for r in rows):
                # A referenced figure must itself be listed (and so checked).
                raise Setup(f"{path}:{row['line']}: {ref_deck}:{ref_fig} is not a listed figure")
    return rows


def parse_output(text, wanted):
    """Figures of one run: dict name -> float, and a list of problems."""
    got, problems, seen = {}, [], set()
    scalar = {w for w in wanted if "." not in w}
    table_rows = {w.split(".", 1)[0] for w in wanted if "." in w}
    header = None
    for line in text.splitlines():
        m = NAME_VALUE.match(line.strip())
        if m and m.group(1) in scalar:
            name = m.group(1)
            if name in seen:
                problems.append(f"{name} printed twice")
            seen.add(name)
            value = number(m.group(2).strip())
            if value is None:
                problems.append(f"{name}: value not a number: '{line.strip()}'")
            else:
                got[name] = value
            continue
        tokens = line.split()
        if tokens and tokens[0] == "corner":
            header = tokens
            continue
        if tokens and tokens[0] in table_rows:
            key = tokens[0]
            if key in seen:
                problems.append(f"row {key} printed twice")
            seen.add(key)
            if header is None:
                problems.append(f"row {key} before the header line 'corner ...'")
                continue
            if len(tokens) != len(header):
                problems.append(f"row {key}: {len(tokens)} fields, header has {len(header)}: '{line.strip()}'")
                continue
            for col, cell in zip(header[1:], tokens[1:]):
                value = number(cell)
                if value is None:
                    problems.append(f"row {key}, column {col}: not a number: '{cell}'")
                else:
                    got[f"{key}.{col}"] = value
    return got, problems


def run_deck(ngspice, deck_path, run_dir, env, timeout):
    """Run one deck; return (output text, list of problems)."""
    name = os.path.basename(deck_path)
    try:
        # Own process group, so that a time-out ends ngspice and anything it started.
        proc = subprocess.Popen([ngspice, "-b", deck_path], cwd=run_dir, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                start_new_session=True)
    except OSError as err:
        return "", [f"cannot run {ngspice}: {err.strerror}"]
    try:
        out, _ = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        return "", [f"ngspice timed out after {timeout:g} s"]
    text = out.decode("utf-8", errors="replace")
    with open(os.path.join(run_dir, name + ".out"), "w", encoding="utf-8") as out:
        out.write(text)
    problems = []
    if proc.returncode != 0:
        problems.append(f"ngspice exit status {proc.returncode}")
    for line in text.splitlines():
        if BAD_LINE.search(line):
            problems.append(f"ngspice: {line.strip()}")
    return text, problems


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--figures", default=os.path.join(ROOT, "benches", "crosscheck", "figures.txt"))
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "crosscheck"))
    ap.add_argument("--ngspice", default="ngspice")
    ap.add_argument("--timeout", type=float, default=120.0, help="seconds per deck (a time-out fails the deck)")
    args = ap.parse_args(argv)
    start = time.monotonic()

    try:
        rows = read_figures(args.figures)
        base = os.path.dirname(os.path.abspath(args.figures))
        decks = []
        for row in rows:
            if row["deck"] not in decks:
                decks.append(row["deck"])
        for deck in decks:
            if not os.path.isfile(os.path.join(base, deck)):
                raise Setup(f"no deck {os.path.join(base, deck)}")
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        spiceinit = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(spiceinit):
            raise Setup(f"no kit .spiceinit at {spiceinit} (PDK_ROOT={pdk_root})")
        ngspice = shutil.which(args.ngspice)
        if ngspice is None:
            raise Setup(f"ngspice not found ({args.ngspice})")
    except Setup as err:
        print(f"crosscheck: {err}", file=sys.stderr)
        return 2

    run_dir = os.path.abspath(args.run)
    mark = os.path.join(run_dir, ".crosscheck-run")
    if os.path.isdir(run_dir) and os.listdir(run_dir) and not os.path.isfile(mark):
        print(f"crosscheck: {run_dir} is not empty and not an earlier run folder (no {os.path.basename(mark)}); "
              "not emptying it", file=sys.stderr)
        return 2
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    open(mark, "w").close()
    shutil.copy(spiceinit, os.path.join(run_dir, ".spiceinit"))
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK=KIT, OMP_NUM_THREADS="1")

    figures, deck_problems = {}, {}
    for deck in decks:
        wanted = {r["figure"] for r in rows if r["deck"] == deck}
        wanted |= {r["expected"][1] for r in rows
                   if isinstance(r["expected"], tuple) and r["expected"][0] == deck}
        text, problems = run_deck(ngspice, os.path.join(base, deck), run_dir, env, args.timeout)
        got, parse_problems = parse_output(text, wanted)
        figures[deck] = got
        deck_problems[deck] = problems + parse_problems
        for p in deck_problems[deck]:
            print(f"ERROR {deck}: {p}")

    missed = 0
    print(f"{'':5} {'deck':22} {'figure':28} {'got':>14} {'expected':>14} {'tolerance':>10}  source")
    for row in rows:
        deck, fig = row["deck"], row["figure"]
        exp = row["expected"]
        why = None
        if isinstance(exp, tuple):
            exp_text = f"={exp[0]}:{exp[1]}"
            exp = figures.get(exp[0], {}).get(exp[1])
            if exp is None:
                why = f"reference {exp_text} not printed"
        else:
            exp_text = f"{exp:.10g}"
        kind, t = row["tol"]
        tol_text = f"{t:g}%" if kind == "%" else f"{t:g}"
        got = figures[deck].get(fig)
        if got is None:
            why = why or "not printed"
        if deck_problems[deck] or (isinstance(row["expected"], tuple) and deck_problems[row["expected"][0]]):
            why = why or "run failed"
        if why is None:
            tol = t if kind == "abs" else abs(exp) * t / 100.0
            # The small slack absorbs binary rounding only (1e-12 relative).
            if abs(got - exp) > tol + 1e-12 * max(1.0, abs(exp)):
                why = f"off by {got - exp:+.6g}"
        got_text = "-" if got is None else f"{got:.10g}"
        if isinstance(row["expected"], tuple) and exp is not None:
            exp_text = f"{exp:.10g}"
        mark = "ok" if why is None else "MISS"
        missed += why is not None
        print(f"{mark:5} {deck:22} {fig:28} {got_text:>14} {exp_text:>14} {tol_text:>10}  {row['source']}"
              + ("" if why is None else f"  [{why}]"))

    failed_decks = sum(1 for d in decks if deck_problems[d])
    print(f"crosscheck: {len(decks)} decks, {failed_decks} failed; {len(rows)} figures, "
          f"{missed} missed; {time.monotonic() - start:.1f} s")
    return 1 if missed or failed_decks else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
