#!/usr/bin/env python3
"""Load of each strip cell on the select tracks S0 and S0_N, measured in ngspice on signoff's extraction."""
import argparse
import datetime
import itertools
import json
import math
import os
import queue
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as ch  # noqa: E402

fl = ch.fl
fl.PROG = "select_load: error"
fail = fl.fail
Failed = ch.Failed

USAGE = """\
measure:
  python3 scripts/select_load.py --config signoff/bexlay.toml --extracted build/extracted \\
      --out lib/char/select_load.json --limit-strip "ringend bias selbuf cmux2_x1 ... ringend" \\
      [--run build/select_load] [-j 2]
check (make block runs it before placement):
  python3 scripts/select_load.py check --data lib/char/select_load.json --extracted build/extracted \\
      [--config signoff/bexlay.toml]

The cells: every cell of [library] cells with ports S0 and S0_N that does
not drive them (S0 or S0_N of direction O in cells/CELL.sp: selbuf).

The bench, one deck a cell and corner, as characterise.py builds its own:
the kit's corner models, .temp, vdd, the extractions; VCC at vdd, VEE at 0;
the [[cell]]'s bias entries ("open": no source) and fixture; the pairs of
its legal key other than S0/S0_N at their levels, one legal vector a trial,
every vector in turn; S1 at vdd, S1_N at vdd - 0.40; BIAS, when nothing
else holds it, from the fixture
  Xbias VCC_FIXTURE VEE BIAS S0 S0_N S1 S1_N bias
  vfixture vcc_fixture 0 {vdd}
a bidirectional port at vdd - 0.20 (X_N of a pair X, X_N at vdd - 0.45);
outputs open. A fixture's cells sit on select nodes of their own, held
still: their wiring is their own weight, not the measured cell's.

A trial: S0 and S0_N move together in opposite directions between the
plan's Type I levels, vdd - 0.40 and vdd, on straight ramps of 50 ps from
20 to 80 %, starting 50 ps into the trial; the run goes 2 ns past the
ramp. Both edges. Each line's weight is the charge that its source
delivered from the start of the ramp (characterise.pin_charge: the line's
standing current removed) over the 0.40 V swing; a cell's weight on a line
is the largest over edges, held vectors and corners. Weights read 0.2 %
low: the source's current jumps at the ramp's two ends between time
points 0.5 ps and 0.2 ps apart, which the trapezoids of pin_charge cut
(a 10 fF capacitor reads 9.982 fF).

The limit of each line is the sum of the weights of the --limit-strip
cells that do not drive the lines: the strip that the strip bench
simulates. check fails (exit 1) when the file is missing or garbled, a
hash no longer matches the extraction, or a cell has no weight.

Runs: one ngspice session a cell and corner, one thread, PDK=ihp-sg13g2,
the kit's .spiceinit beside each deck; -j workers, worker K in RUN/wK.
No time-outs: ngspice's own iteration counts bound each run.
"""

FORMAT = 1
LOW, HIGH = "vdd - 0.40", "vdd"  # the plan's Type I levels
SWING_V = 0.40
LINES = ("S0", "S0_N")
HELD = {"S1": "vdd", "S1_N": "vdd - 0.40"}
INOUT_HIGH, INOUT_LOW = "vdd - 0.20", "vdd - 0.45"
BIAS_FIXTURE = "Xbias VCC_FIXTURE VEE BIAS S0 S0_N S1 S1_N bias\nvfixture vcc_fixture 0 {vdd}"
BIAS_CELL = "bias"
DIGITS = 4  # fF


def folded(name):
    return name.casefold()


def find(names, wanted):
    """The name of NAMES that equals WANTED case-blind, or None."""
    return next((name for name in names if folded(name) == folded(wanted)), None)


def drives_lines(cell):
    """True when S0 or S0_N is an output of cells/CELL.sp (the strip's select buffer)."""
    return any(folded(pin) in map(folded, LINES) and d == "O" for pin, d in fl.pininfo(cell))


def loaded_cells(config, config_path, extracted):
    """The [library] cells with ports S0 and S0_N that do not drive them, in order."""
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells:
        fail(f"{config_path}: no [library] cells")
    found = []
    for cell in cells:
        ports = fl.subckt(Path(extracted) / f"{cell}.spice", cell)[0]
        if all(find(ports, line) for line in LINES) and not drives_lines(cell):
            found.append(cell)
    if not found:
        fail(f"{config_path}: no cell of [library] cells has ports S0 and S0_N")
    return found


def node_words(words):
    """The indices of the node words of an element line: an X line's up to
    its subckt name, another element's first two."""
    if not words or words[0][0] in "*.":
        return range(0)
    if words[0][0] in "Xx":
        return range(1, max(k for k, word in enumerate(words) if "=" not in word))
    return range(1, min(3, len(words)))


def moved_fixture(text):
    """The fixture's lines with its select nodes S0, S0_N renamed s0_fixture,
    s0_n_fixture, and whether any was renamed."""
    lines, moved = [], False
    for line in text.splitlines():
        words = line.split()
        nodes = node_words(words)
        if not nodes:
            lines.append(line)
            continue
        for k in nodes:
            if folded(words[k]) in map(folded, LINES):
                words[k] = f"{ch.node(words[k])}_fixture"
                moved = True
        lines.append(" ".join(words))
    return lines, moved


class Cell:
    """One loaded cell: its ports, what holds each, its fixture and held pairs."""

    def __init__(self, config, config_path, name, extracted):
        self.name, self.extracted = name, Path(extracted)
        where = f"{config_path}: [[cell]] {name}"
        self.entry = fl.cell_entry(config, name)
        self.ports = fl.subckt(self.extracted / f"{name}.spice", name)[0]
        self.lines = [find(self.ports, line) for line in LINES]
        directions = {folded(pin): d for pin, d in fl.pininfo(name)}
        pairs = fl.legal_pairs(self.entry["legal"], where) if "legal" in self.entry else []
        self.pairs = []
        for pair in pairs:
            names = {folded(pin) for pin in pair}
            if names == {folded(line) for line in LINES}:
                continue
            if names & {folded(line) for line in LINES}:
                fail(f"{where}: legal pairs {pair[0]} with {pair[1]}; S0 pairs with S0_N alone")
            self.pairs.append(pair)
        self.levels = self.entry.get("levels", {})
        for pin in (pin for pair in self.pairs for pin in pair):
            if pin not in self.levels:
                fail(f"{where}: levels has no {pin}")
            if find(self.ports, pin) is None:
                fail(f"{where}: legal names {pin}, which is no port of {self.extracted / f'{name}.spice'}")
        bias = self.entry.get("bias", {})
        if not isinstance(bias, dict):
            fail(f"{where}: bias is not a table")
        fixture = self.entry.get("fixture", "")
        self.fixture_cells = fl.fixture_cells(config, name)
        paired = {folded(pin) for pair in self.pairs for pin in pair}
        fixture_nodes = {folded(words[k]) for words in map(str.split, fixture.splitlines()) for k in node_words(words)}
        self.held, self.open = {}, []
        for port in self.ports:
            key = folded(port)
            given = next((value for k, value in bias.items() if folded(k) == key), None)
            if key in map(folded, LINES) or key in paired:
                continue
            if given is not None:
                if given == "open":
                    self.open.append(port)
                else:
                    self.held[port] = str(given)
            elif ch.POWER.fullmatch(port):
                self.held[port] = "vdd"
            elif ch.GROUND.fullmatch(port):
                self.held[port] = "0"
            elif directions.get(key) == "O":
                self.open.append(port)
            elif find(HELD, port):
                self.held[port] = HELD[find(HELD, port)]
            elif key == "bias":
                if "bias" in fixture_nodes:
                    self.open.append(port)
                    continue
                # The bias cell holds BIAS: on wiring alone it floats at DC.
                if BIAS_CELL not in config.get("library", {}).get("cells", []):
                    fail(f"{where}: nothing holds BIAS (no bias entry, no fixture, no cell {BIAS_CELL} in [library] cells)")
                fixture = (fixture + "\n" + BIAS_FIXTURE).strip()
                if BIAS_CELL not in self.fixture_cells:
                    self.fixture_cells.append(BIAS_CELL)
            elif directions.get(key) == "B":
                head = port[:-2] if key.endswith("_n") else None
                low = head is not None and directions.get(folded(head)) == "B"
                self.held[port] = INOUT_LOW if low else INOUT_HIGH
            else:
                fail(f"{where}: nothing holds port {port} (direction {directions.get(key, '?')}): "
                     f"give it a bias entry or a legal pair")
        self.fixture, self.fixture_moved = moved_fixture(fixture)
        self.vectors = [dict(zip([h for h, _ in self.pairs], bits))
                        for bits in itertools.product((0, 1), repeat=len(self.pairs))]

    def hashes(self):
        return {cell: {"path": str(self.extracted / f"{cell}.spice"), "sha256": fl.netlist_hash(self.extracted / f"{cell}.spice")}
                for cell in [self.name, *self.fixture_cells]}


class Trial:
    """One edge of the select lines (1: S0 rises) with the held pairs at one vector."""

    def __init__(self, cell, vdd, vector, edge):
        self.vector, self.edge = vector, edge
        self.ramp = ch.QUICK_NS * 1e-9 / (ch.THRESHOLDS["slew_upper"] - ch.THRESHOLDS["slew_lower"])
        self.start = ch.LEAD_NS * 1e-9
        self.stop = self.start + self.ramp + ch.SETTLE_NS * 1e-9
        low, high = ch.volts(LOW, vdd, "low"), ch.volts(HIGH, vdd, "high")
        self.pwl = {}
        for line, rises in zip(cell.lines, (edge, 1 - edge)):
            a, b = (low, high) if rises else (high, low)
            self.pwl[line] = wave(((0, a), (self.start, a), (self.start + self.ramp, b), (1e3, b)))
        for head, complement in cell.pairs:
            for pin, invert in ((head, 0), (complement, 1)):
                levels = [ch.volts(level, vdd, f"levels.{pin}") for level in cell.levels[pin]]
                level = levels[1] if vector[head] ^ invert else levels[0]
                self.pwl[pin] = wave(((0, level), (1e3, level)))

    def label(self):
        held = " ".join(f"{k}={v}" for k, v in self.vector.items())
        return f"S0 {'rise' if self.edge else 'fall'}" + (f" ({held})" if held else "")


def wave(points):
    return " ".join(f"{t:.12g} {v:.9g}" for t, v in points)


def probes(cell):
    return [f"v({ch.node(line)})" for line in cell.lines] + [f"i(v{ch.node(line)})" for line in cell.lines]


def deck(cell, corner, trials):
    vdd = float(corner["vdd"])
    lines = [f"* {cell.name} at {corner['name']}: written by scripts/select_load.py", *ch.model_lines(corner),
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={vdd!r}"]
    lines += [f'.include "{(cell.extracted / f"{name}.spice").resolve()}"' for name in [cell.name, *cell.fixture_cells]]
    lines.append(f"xdut {' '.join(ch.node(port) for port in cell.ports)} {cell.name}")
    lines += [f"v{ch.node(port)} {ch.node(port)} 0 {ch.volts(level, vdd, f'{cell.name}.{port}')!r}" for port, level in cell.held.items()]
    lines += [f"v{ch.node(pin)} {ch.node(pin)} 0 pwl({points})" for pin, points in trials[0].pwl.items()]
    lines += cell.fixture
    if cell.fixture_moved:
        lines += [f"v{ch.node(line)}_fixture {ch.node(line)}_fixture 0 {ch.volts(level, vdd, line)!r}"
                  for line, level in zip(LINES, (LOW, HIGH))]
    lines += [f".option {ch.OPTIONS}", ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
              "set wr_vecnames", f"save {' '.join(probes(cell))}"]
    for k, trial in enumerate(trials):
        lines += [f"alter @v{ch.node(pin)}[pwl] = [ {points} ]" for pin, points in trial.pwl.items()]
        lines += [f"tran 1e-12 {trial.stop!r} 0 {ch.TMAX_NS * 1e-9!r}", f"wrdata t{k}.txt {' '.join(probes(cell))}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def weights(cell, trial, path):
    """{line: fF} of one trial."""
    data = ch.read_wave(path, probes(cell), until=trial.stop)
    found = {}
    for line, name in zip(cell.lines, LINES):
        try:
            q = ch.pin_charge(data["time"], -data[f"i(v{ch.node(line)})"], data[f"v({ch.node(line)})"], trial.start)
        except Failed as error:
            raise Failed(f"{name}: {error}")
        farads = abs(q) / SWING_V
        if not math.isfinite(farads):
            raise Failed(f"{name}: the weight is not finite")
        found[name] = farads * 1e15
    return found


def run_unit(cell, corner, folder):
    """The trials of one cell at one corner in one ngspice session: [(trial, {line: fF})]."""
    vdd = float(corner["vdd"])
    trials = [Trial(cell, vdd, vector, edge) for vector in cell.vectors for edge in (1, 0)]
    ch.run_ngspice(folder, deck(cell, corner, trials))
    found = []
    for k, trial in enumerate(trials):
        try:
            found.append((trial, weights(cell, trial, folder / f"t{k}.txt")))
        except Failed as error:
            raise Failed(f"{trial.label()}: {error}")
    return found


def measure(cells, corners, run_dir, jobs):
    """{(cell, corner): [(trial, {line: fF})]}, the units spread over the workers."""
    todo = queue.SimpleQueue()
    for unit in sorted(itertools.product(cells, corners), key=lambda u: -len(u[0].vectors)):
        todo.put(unit)
    for old in Path(run_dir).glob("w*"):
        if old.is_dir() and old.name[1:].isdigit():
            shutil.rmtree(old)
    errors, results = [], {}

    def work(k):
        while not errors:
            try:
                cell, corner = todo.get_nowait()
            except queue.Empty:
                return
            began = time.monotonic()
            try:
                found = run_unit(cell, corner, Path(run_dir) / f"w{k}" / cell.name / corner["name"])
            except Failed as error:
                errors.append(f"{cell.name} at {corner['name']}: {error}")
                return
            results[(cell.name, corner["name"])] = found
            worst = {line: max(w[line] for _, w in found) for line in LINES}
            print(f"select_load: {cell.name:<10} {corner['name']:<12} S0 {worst['S0']:8.4f} fF  S0_N {worst['S0_N']:8.4f} fF"
                  f"  {len(found)} trials  {time.monotonic() - began:5.1f} s  w{k}", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(work, k) for k in range(jobs)]:
            future.result()
    if errors:
        fail(errors[0])
    return results


def limit_of(strip, data_cells, drivers, where):
    """{line: fF} of a strip: the sum of its weights, the drivers left out."""
    total = {line: 0.0 for line in LINES}
    for cell in strip:
        if cell in drivers:
            continue
        if cell not in data_cells:
            fail(f"{where}: {cell} has no weight (not a loaded cell of [library] cells)")
        for line in LINES:
            total[line] += data_cells[cell][f"{line}_ff"]
    return {line: round(value, DIGITS) for line, value in total.items()}


def measure_main(a):
    if a.jobs < 1:
        fail("-j takes 1 or more")
    config = tomllib.loads(fl.read(a.config))
    corners = config.get("corner") or fail(f"{a.config}: no [[corner]]")
    ch.check_corners(corners, a.config)
    strip = a.limit_strip.split()
    if not strip:
        fail("--limit-strip names no cell")
    library = config.get("library", {}).get("cells", [])
    for cell in strip:
        if cell not in library:
            fail(f"--limit-strip: {cell} is not in [library] cells of {a.config}")
    names = loaded_cells(config, a.config, a.extracted)
    drivers = [cell for cell in library if cell not in names]
    cells = [Cell(config, a.config, name, a.extracted) for name in names]
    hashes = {}
    for cell in cells:
        hashes.update(cell.hashes())
    began = time.monotonic()
    results = measure(cells, corners, a.run, a.jobs)
    data_cells = {}
    for cell in cells:
        per_corner = {}
        for corner in corners:
            found = results[(cell.name, corner["name"])]
            per_corner[corner["name"]] = {**{f"{line}_ff": round(max(w[line] for _, w in found), DIGITS) for line in LINES},
                                          "trials": len(found)}
        data_cells[cell.name] = {**{f"{line}_ff": max(c[f"{line}_ff"] for c in per_corner.values()) for line in LINES},
                                 "corners": per_corner}
    limit = limit_of(strip, data_cells, drivers, "--limit-strip")
    command = (f"python3 scripts/select_load.py --config {a.config} --extracted {a.extracted} --out {a.out} "
               f"--limit-strip \"{a.limit_strip}\" -j {a.jobs}")
    data = {
        "generated": (f"by scripts/select_load.py on {datetime.date.today().isoformat()}; do not edit. Re-make it with "
                      f"`make select-load` whenever a netlist below changes (select_load.py check, which make block runs, "
                      f"then refuses it), or the levels, the slew, the corners or the kit's models change."),
        "format": FORMAT,
        "command": command,
        "levels": {"low": LOW, "high": HIGH, "swing_v": SWING_V},
        "slew": {"slew_ns": ch.QUICK_NS, "thresholds": "20 to 80 %", "lead_ns": ch.LEAD_NS, "settle_ns": ch.SETTLE_NS},
        "netlists": hashes,
        "cells": data_cells,
        "limit": {"strip": strip, **{f"{line}_ff": limit[line] for line in LINES}},
    }
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"select_load: limit S0 {limit['S0']:.4f} fF, S0_N {limit['S0_N']:.4f} fF ({' '.join(strip)})")
    print(f"select_load: wrote {out} ({len(cells)} cells, {len(corners)} corners, {time.monotonic() - began:.1f} s on {a.jobs} workers)")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def check_main(argv):
    ap = argparse.ArgumentParser(prog="select_load.py check", description=(
        "The weights file against the extraction: exit 1 when it is missing or garbled, a netlist's hash no longer "
        "matches, a loaded cell of [library] cells has no weight or the limit is not its strip's sum."))
    ap.add_argument("--data", required=True, help="the weights file, lib/char/select_load.json")
    ap.add_argument("--extracted", required=True, help="signoff's extraction, build/extracted")
    ap.add_argument("--config", default="signoff/bexlay.toml", help="signoff's configuration: its [library] cells")
    a = ap.parse_args(argv)
    path = Path(a.data)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror} (make select-load)")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(f"{path}: not JSON ({error}); re-make it with make select-load")
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        fail(f"{path}: not a select load file of format {FORMAT}; re-make it with make select-load")
    netlists, cells, limit = data.get("netlists"), data.get("cells"), data.get("limit")
    if not isinstance(netlists, dict) or not isinstance(cells, dict) or not isinstance(limit, dict):
        fail(f"{path}: no netlists, cells or limit table")
    for cell, entry in netlists.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("sha256"), str):
            fail(f"{path}: netlists.{cell} has no sha256")
        now = fl.netlist_hash(Path(a.extracted) / f"{cell}.spice")
        if now != entry["sha256"]:
            fail(f"{path}: {cell}'s netlist has changed since it was measured ({Path(a.extracted) / f'{cell}.spice'}); "
                 f"re-make it with make select-load")
    config = tomllib.loads(fl.read(a.config))
    library = config.get("library", {}).get("cells", [])
    names = loaded_cells(config, a.config, a.extracted)
    for cell in names:
        entry = cells.get(cell)
        if not isinstance(entry, dict) or not all(number(entry.get(f"{line}_ff")) for line in LINES):
            fail(f"{path}: {cell} has no weight on S0 and S0_N; re-make it with make select-load")
        for needed in [cell, *fl.fixture_cells(config, cell)]:
            if needed not in netlists:
                fail(f"{path}: no hash of {needed}'s netlist, which {cell}'s weight was measured on")
    strip = limit.get("strip")
    if not isinstance(strip, list) or not strip or not all(isinstance(c, str) for c in strip):
        fail(f"{path}: limit.strip is not a list of cells")
    if not all(number(limit.get(f"{line}_ff")) for line in LINES):
        fail(f"{path}: limit has no S0_ff and S0_N_ff")
    drivers = [cell for cell in library if cell not in names]
    for cell in strip:
        if cell not in library:
            fail(f"{path}: limit.strip names {cell}, which is not in [library] cells")
    total = limit_of(strip, cells, drivers, f"{path}: limit.strip")
    for line in LINES:
        if abs(total[line] - limit[f"{line}_ff"]) > 1e-3:
            fail(f"{path}: limit.{line}_ff is {limit[f'{line}_ff']} fF, its strip's weights sum to {total[line]} fF")
    print(f"select_load: OK, {len(names)} cells, limit S0 {limit['S0_ff']:.4f} fF, S0_N {limit['S0_N_ff']:.4f} fF, "
          f"hashes match {a.extracted}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "check":
        return check_main(sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__.strip(), epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--config", required=True, help="signoff's configuration, signoff/bexlay.toml")
    ap.add_argument("--extracted", default="build/extracted", help="signoff's extraction, CELL.spice (make)")
    ap.add_argument("--out", required=True, help="the weights file, lib/char/select_load.json")
    ap.add_argument("--limit-strip", required=True, help="the strip whose weights make the limit, its cells in order")
    ap.add_argument("--run", default="build/select_load", help="run folders, RUN/wK/CELL/CORNER")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice sessions at once, one thread each")
    measure_main(ap.parse_args())


if __name__ == "__main__":
    main()
