#!/usr/bin/env python3
"""Timing, power and pin capacitance of a CML cell, measured in ngspice on
signoff's extraction, for scripts/function_lib.py to write into Liberty.

    python3 scripts/characterise.py --config signoff/bexlay.toml --cell cmux2_x1 \\
        --out lib/char/cmux2_x1.json [--corner NAME ...] [-j 2] [--run build/char]
    python3 scripts/characterise.py measure --wave FILE --in PIN --out PIN \\
        --in-levels LOW HIGH --in-edge rise|fall --out-edge rise|fall \\
        [--window ZERO ONE] [--until S] [--current 'i(va)' --from S]
    python3 scripts/characterise.py arcs --config signoff/bexlay.toml --cell CELL

The bench is the one signoff's arcs check builds (its decks in
build/signoff/NAME/models/CELL/CORNER/arcs*.sp): the kit's corner model
sections of each [[corner]] (process, res, cap, hbt), its temperature and
vdd; the cell's netlist from `signoff extract` (build/extracted/CELL.spice)
and the [[cell]]'s fixture (its cells' extractions too); a voltage source on
each port that bias or the supply names give (VCC vdd, VEE 0, "open" none);
each input at its `levels`; a capacitor from each output to ground. The
inputs are the differential pairs of the [[cell]]'s legal key ((A ^ A_N) &
...); a pair moves together, its two pins ramping in opposite directions
over the same time. The driver waveform is a straight ramp, the default of
signoff and the only one the library states; an edge of slew S (20 to 80 %)
lasts S / 0.6 from level to level.

A trial starts at the DC operating point of its input vector, moves one pair
at 50 ps after the start and runs 2 ns past the end of the ramp (signoff
gives a cell 2 ns to settle after each vector). From its waveform:
  delay       the output's 50 % crossing less the moving head's 50 %
              crossing (of its two levels); the output's 0 % and 100 % are
              its first and last value, as signoff measures a reduced swing
  transition  between the output's 20 % and 80 % crossings of that swing
  charge      what a source delivered from the start of the edge to the
              end, less its current at the end times that time
A delay may be negative: at ss_cold the tail leaves saturation while a pair
is balanced, the output common mode rises by about 55 mV, and a rising
output reaches its 50 % up to 1 ps before the input does (docs/liberty.md).
Each must cross once: no crossing, more than one crossing of a threshold,
an output crossing 50 % before the input's edge begins (1 % of its swing),
an output that does not end on
the far side of its levels window, a vector missing from the file, a
non-finite value or a run that did not reach its end: each fails the run.

What is measured, at every [[corner]] (or those given with --corner):
  - every arc that function_lib.required_arcs gives (those signoff's
    liberty check asks for), at each input slew of SLEWS_NS and output load
    of LOADS_PF (both outputs loaded alike, as signoff's arcs check does),
    in every side state its when allows; the table holds the slowest side
    state's delay and the longest transition ("a delay must be that of the
    slowest side state that its when allows");
  - internal energy of each output edge, as signoff's arcs check defines
    it: the supplies' energy in the trial (the sources that bias and the
    supply names give; the fixture's own sources are not the cell's) less
    C vdd^2 / 2 for each output that switches (C its load), shared among the
    outputs that switch; the mean over the side states;
  - pin capacitance: charge over swing of each input pin's own source
    (pin_charge: its standing current, taken to follow the pin's voltage,
    removed), at
    QUICK_NS slew and the lightest load, for every edge in every state of
    the other pairs; the mean;
  - internal energy of each input pin: the supplies' energy when its pair
    moves and no output switches (QUICK_NS, lightest load), halved between
    the pair's two pins;
  - leakage: the supplies' DC power in each legal input vector (for a CML
    cell its standing current), and their mean for cell_leakage_power.

Runs: ngspice, one session per worker and corner, each in its own folder
RUN/CELL/CORNER/wK with the kit's .spiceinit copied beside its deck,
PDK=ihp-sg13g2, one thread (set num_threads=1, OMP_NUM_THREADS=1), seed 1;
each session runs its trials one after another (alter, tran, wrdata). No
time-outs: ngspice's own iteration counts bound each run.

The data file (JSON) says in its header that it is generated, by which
command, from which netlists (the sha256 of their device and parasitic
lines, function_lib.netlist_hash) and when it must be re-made;
scripts/function_lib.py refuses it when a hash no longer matches.
"""
import argparse
import datetime
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function_lib as fl  # noqa: E402

fl.PROG = "characterise"
fail = fl.fail

FORMAT = 1
SLEWS_NS = [0.015, 0.025, 0.05, 0.12]  # input slew, 20 to 80 %; 25 ps at the bend (docs/liberty.md)
LOADS_PF = [0.002, 0.010, 0.025]  # on each output
QUICK_NS = 0.05                   # the slew of signoff's lead-up edges: capacitance, input energy
LEAD_NS = 0.05                    # from the start of a trial to the start of its edge
SETTLE_NS = 2.0                   # after the end of the edge
TMAX_NS = 0.005                   # ngspice's largest time step
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
BEGIN = 0.01  # an input edge begins where the input has made 1 % of its swing
POWER = re.compile(r"(VDD|VCC|VPWR)", re.I)
GROUND = re.compile(r"(VSS|VEE|GND)", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Too (few|many) parameters", re.M)
KIT = "ihp-sg13g2"


class Failed(Exception):
    """A measurement that cannot be taken from a waveform."""


# ---------------------------------------------------------------------------
# Waveforms and the measurements on them (tests/cli/test_characterise.sh).

def read_wave(path, names, until=None):
    """{name: array} of a wrdata file written with wr_singlescale and
    wr_vecnames: a header of names, then one row per time point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failed(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise Failed(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise Failed(f"{path}: the first line is not a header of vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise Failed(f"{path}: no vector {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise Failed(f"{path}:{number}: {len(words)} values, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise Failed(f"{path}:{number}: a value is not a number")
    data = np.array(rows)
    if len(data) < 10:
        raise Failed(f"{path}: {len(data)} time points")
    if not np.isfinite(data).all():
        raise Failed(f"{path}: a value is not finite")
    if (np.diff(data[:, 0]) <= 0).any():
        raise Failed(f"{path}: time does not rise")
    if until is not None and data[-1, 0] < until * (1 - 1e-6):
        raise Failed(f"{path}: ends at {data[-1, 0]:.4g} s, short of {until:.4g} s")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def crossings(time, volts, level, rising):
    """Times at which volts crosses level in the given direction, by linear
    interpolation between time points."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return list(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def one_crossing(time, volts, level, rising, what):
    found = crossings(time, volts, level, rising)
    if len(found) != 1:
        raise Failed(f"{what} crosses {level:.4f} V {'up' if rising else 'down'} {len(found)} times, not once")
    return found[0]


def measure_edge(time, vin, vout, in_levels, in_rising, out_rising, window=None, names=("input", "output")):
    """(delay, transition, first value, last value) in seconds and volts.
    in_levels: the input's (low, high); window: the output's (highest 0,
    lowest 1), which it must start and end beyond."""
    low, high = in_levels
    t_in = one_crossing(time, vin, low + THRESHOLDS["input"] * (high - low), in_rising, names[0])
    t_begin = one_crossing(time, vin, low + (BEGIN if in_rising else 1 - BEGIN) * (high - low), in_rising, names[0])
    first, last = float(vout[0]), float(vout[-1])
    if window is not None:
        zero, one = window
        start_ok = first <= zero if out_rising else first >= one
        end_ok = last >= one if out_rising else last <= zero
        if not (start_ok and end_ok):
            raise Failed(f"{names[1]} goes from {first:.4f} V to {last:.4f} V: it does not {'rise' if out_rising else 'fall'} "
                         f"across its window {zero:.4f} .. {one:.4f} V")
    elif (last - first) * (1 if out_rising else -1) <= 0:
        raise Failed(f"{names[1]} goes from {first:.4f} V to {last:.4f} V: it does not {'rise' if out_rising else 'fall'}")
    bottom, top = min(first, last), max(first, last)
    at = {key: one_crossing(time, vout, bottom + THRESHOLDS[key] * (top - bottom), out_rising, names[1])
          for key in ("output", "slew_lower", "slew_upper")}
    if at["output"] < t_begin:
        raise Failed(f"{names[1]} crosses 50 % at {at['output'] * 1e12:.2f} ps, before the edge of {names[0]} begins "
                     f"at {t_begin * 1e12:.2f} ps")
    return at["output"] - t_in, abs(at["slew_upper"] - at["slew_lower"]), first, last


def charge(time, amperes, start):
    """What a source delivered from start to the end, less its current at
    the end over that time (amperes as delivered, positive out of its +)."""
    keep = time >= start
    t = np.concatenate([[start], time[keep]])
    i = np.concatenate([[np.interp(start, time, amperes)], amperes[keep]]) - amperes[-1]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def pin_charge(time, amperes, volts, start):
    """The charge into an input pin's capacitance over its edge: what its
    source delivered from start to the end, less the pin's standing current,
    taken to follow the pin's own voltage in a straight line from its value
    at start to its value at the end (a pin with a resistive path, as
    selbuf's A and A_N through R3 and R4 to the common-base bias, carries
    a standing current that changes sign with the pin's level; a pin with
    none carries none, and this is charge() less a negligible term)."""
    v0, v1 = float(np.interp(start, time, volts)), float(volts[-1])
    if abs(v1 - v0) < 1e-6:
        raise Failed(f"the pin's voltage does not move between {start * 1e12:.2f} ps and the end: no charge over swing")
    i0, i1 = float(np.interp(start, time, amperes)), float(amperes[-1])
    keep = time >= start
    t = np.concatenate([[start], time[keep]])
    v = np.concatenate([[v0], volts[keep]])
    i = np.concatenate([[i0], amperes[keep]]) - (i0 + (i1 - i0) * (v - v0) / (v1 - v0))
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


# ---------------------------------------------------------------------------
# The cell and its bench.

def volts(text, vdd, where):
    """A level as the configuration writes it: a number, or arithmetic on vdd."""
    expression = str(text).lower().replace("vdd", f"({vdd!r})")
    if not re.fullmatch(r"[-+*/().\deE\s]+", expression):
        fail(f"{where}: {text!r} is no voltage (a number or arithmetic on vdd)")
    try:
        value = float(eval(expression, {"__builtins__": {}}))
    except (SyntaxError, ArithmeticError, TypeError):
        fail(f"{where}: {text!r} is no voltage")
    if not math.isfinite(value):
        fail(f"{where}: {text!r} is not finite")
    return value


def node(port):
    return re.sub(r"\W", "_", port.lower())


class Cell:
    """What the configuration, the netlists and the Verilog model say of one cell."""

    def __init__(self, config, config_path, name, extracted):
        self.config, self.name, self.extracted = config, name, Path(extracted)
        if name not in config.get("library", {}).get("cells", []):
            fail(f"{config_path}: {name} is not in [library] cells")
        self.entry = fl.cell_entry(config, name)
        where = f"{config_path}: [[cell]] {name}"
        self.pairs = fl.legal_pairs(self.entry.get("legal", ""), where)
        self.heads = [head for head, _ in self.pairs]
        self.pins = fl.pininfo(name)
        path = fl.verilog_path(config, name) or fail(f"{config_path}: no Verilog model for {name}")
        self.functions = fl.verilog_functions(path, name, self.pins)
        self.arcs = fl.required_arcs(self.functions, self.heads, path)
        if not self.arcs:
            fail(f"{path}: no output of {name} follows an input: no arc to measure")
        self.outputs = [pin for pin, d in self.pins if d == "O"]
        self.netlist = self.extracted / f"{name}.spice"
        self.ports = fl.subckt(self.netlist, name)[0]
        self.fixture = self.entry.get("fixture", "")
        self.fixture_cells = fl.fixture_cells(config, name)
        self.levels = self.entry.get("levels", {})
        self.bias = self.entry.get("bias", {})
        pair_pins = [pin for pair in self.pairs for pin in pair]
        known = {pin.casefold() for pin, _ in self.pins}
        for pin in pair_pins:
            if pin.casefold() not in known:
                fail(f"{where}: legal names {pin}, which is no pin of cells/{name}.sp")
            if pin not in self.levels:
                fail(f"{where}: levels has no {pin}")
        for pin in self.outputs:
            if pin not in self.levels:
                fail(f"{where}: levels has no {pin} (the output's highest 0 and lowest 1)")
        for pin, d in self.pins:
            if d == "I" and pin not in pair_pins and pin not in self.bias:
                fail(f"{where}: input {pin} is in no legal pair and has no bias")

    def sources(self, vdd):
        """{port: volts} of the ports held by a source (supplies and bias)."""
        fixed = {}
        for port in self.ports:
            given = next((value for key, value in self.bias.items() if key.casefold() == port.casefold()), None)
            if given is not None:
                if given != "open":
                    fixed[port] = volts(given, vdd, f"bias.{port}")
            elif POWER.fullmatch(port):
                fixed[port] = vdd
            elif GROUND.fullmatch(port):
                fixed[port] = 0.0
        return fixed

    def pin_levels(self, pin, vdd):
        low, high = (volts(level, vdd, f"levels.{pin}") for level in self.levels[pin])
        if not low < high:
            fail(f"levels.{pin}: the low {low:g} V is not under the high {high:g} V")
        return low, high

    def hashes(self):
        return {cell: {"path": str(self.extracted / f"{cell}.spice"), "sha256": fl.netlist_hash(self.extracted / f"{cell}.spice")}
                for cell in [self.name, *self.fixture_cells]}


def model_lines(corner):
    """The kit's model sections of a corner, as signoff loads them."""
    folder = f"{os.environ['PDK_ROOT']}/{KIT}/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()] + [f".include {folder}/sg13g2_bondpad.lib"]


def check_corners(corners, where):
    """Fail unless each corner names what a deck needs and the kit can be found."""
    for c in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in c:
                fail(f"{where}: [[corner]] {c.get('name', '?')} has no {key}")
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")


def deck_head(cell, corner):
    vdd = float(corner["vdd"])
    lines = [f"* {cell.name} at {corner['name']}: written by scripts/characterise.py", *model_lines(corner),
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={vdd!r}"]
    lines += [f'.include "{(cell.extracted / f"{name}.spice").resolve()}"' for name in [cell.name, *cell.fixture_cells]]
    lines.append(f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}")
    lines += [f"v{node(port)} {node(port)} 0 {value!r}" for port, value in cell.sources(vdd).items()]
    lines += cell.fixture.splitlines()
    return lines


class Trial:
    """One pair moving at one slew with one load on each output."""

    def __init__(self, cell, vdd, head, state, edge, slew_ns, load_pf):
        self.head, self.state, self.edge, self.slew_ns, self.load_pf = head, dict(state), edge, slew_ns, load_pf
        self.before, self.after = {**self.state, head: 1 - edge}, {**self.state, head: edge}
        full = {h: 0 for h in cell.heads}
        self.outs = {pin: (fl.evaluate(f, full | self.before), fl.evaluate(f, full | self.after)) for pin, f in cell.functions.items()}
        self.switching = [pin for pin, (old, new) in self.outs.items() if old != new]
        self.ramp = slew_ns * 1e-9 / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])
        self.start = LEAD_NS * 1e-9
        self.stop = self.start + self.ramp + SETTLE_NS * 1e-9
        self.pwl = {}
        for h, n in cell.pairs:
            for pin, invert in ((h, 0), (n, 1)):
                low, high = cell.pin_levels(pin, vdd)
                a, b = (high if (self.before[h] ^ invert) else low), (high if (self.after[h] ^ invert) else low)
                points = [(0, a), (1e3, a)] if a == b else [(0, a), (self.start, a), (self.start + self.ramp, b), (1e3, b)]
                self.pwl[pin] = " ".join(f"{t:.12g} {v:.9g}" for t, v in points)

    @property
    def key(self):
        return (self.head, tuple(sorted(self.state.items())), self.edge, self.slew_ns, self.load_pf)

    def label(self):
        state = " ".join(f"{k}={v}" for k, v in sorted(self.state.items()))
        return f"{self.head} {'rise' if self.edge else 'fall'} ({state}) at {self.slew_ns * 1e3:g} ps, {self.load_pf * 1e3:g} fF"


def plan(cell, vdd):
    """Every trial of a corner: each pair's each edge in each state of the
    other pairs; on the whole grid where an output switches, else at the
    quick slew and the lightest load only (capacitance and input energy)."""
    trials = {}
    for head in cell.heads:
        others = [h for h in cell.heads if h != head]
        for state in itertools.product((0, 1), repeat=len(others)):
            for edge in (1, 0):
                probe = Trial(cell, vdd, head, zip(others, state), edge, QUICK_NS, LOADS_PF[0])
                grid = itertools.product(SLEWS_NS, LOADS_PF) if probe.switching else [(QUICK_NS, LOADS_PF[0])]
                for slew, load in grid:
                    trial = Trial(cell, vdd, head, zip(others, state), edge, slew, load)
                    trials[trial.key] = trial
                trial = Trial(cell, vdd, head, zip(others, state), edge, QUICK_NS, LOADS_PF[0])
                trials.setdefault(trial.key, trial)
    return list(trials.values())


def run_ngspice(folder, deck_text):
    """Write the deck into its own folder beside the kit's .spiceinit and
    run it; the log's text, or a failure naming the log."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.is_file():
        fail(f"no kit .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise Failed(f"ngspice failed in {folder}/deck.sp (exit {done.returncode}): {'; '.join(errors[:2]) or 'see deck.log'}")
    return log


def probes(cell, vdd):
    return ([f"v({node(pin)})" for pair in cell.pairs for pin in pair] + [f"v({node(pin)})" for pin in cell.outputs]
            + [f"i(v{node(pin)})" for pair in cell.pairs for pin in pair] + [f"i(v{node(port)})" for port in cell.sources(vdd)])


def trial_deck(cell, corner, trials):
    vdd = float(corner["vdd"])
    lines = deck_head(cell, corner)
    lines += [f"v{node(pin)} {node(pin)} 0 pwl({pwl})" for pin, pwl in trials[0].pwl.items()]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(probes(cell, vdd))}"]
    for k, trial in enumerate(trials):
        lines += [f"alter @v{node(pin)}[pwl] = [ {pwl} ]" for pin, pwl in trial.pwl.items()]
        lines += [f"alter cload_{node(pin)} = {trial.load_pf * 1e-12!r}" for pin in cell.outputs]
        lines += [f"tran 1e-12 {trial.stop!r} 0 {TMAX_NS * 1e-9!r}", f"wrdata t{k}.txt {' '.join(probes(cell, vdd))}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, vectors):
    vdd = float(corner["vdd"])
    lines = deck_head(cell, corner)
    first = vectors[0]
    for h, n in cell.pairs:
        for pin, invert in ((h, 0), (n, 1)):
            low, high = cell.pin_levels(pin, vdd)
            lines.append(f"v{node(pin)} {node(pin)} 0 {(high if first[h] ^ invert else low)!r}")
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "set numdgt=10"]
    currents = " ".join(f"i(v{node(port)})" for port in cell.sources(vdd))
    for k, vector in enumerate(vectors):
        for h, n in cell.pairs:
            for pin, invert in ((h, 0), (n, 1)):
                low, high = cell.pin_levels(pin, vdd)
                lines.append(f"alter v{node(pin)} dc = {(high if vector[h] ^ invert else low)!r}")
        lines += ["op", f"echo STATE {k}", f"print {currents}"]
        lines += [f"print {' '.join(f'v({node(pin)})' for pin in cell.outputs)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_leakage(log, cell, vdd, vectors, folder):
    """[(vector, supplies' power in W, output volts)] from the printed operating points."""
    blocks = re.split(r"^STATE (\d+)\s*$", log, flags=re.M)
    found = {}
    for k in range(1, len(blocks), 2):
        values = dict(re.findall(r"^(\S+) = (\S+)\s*$", blocks[k + 1], flags=re.M))
        found[int(blocks[k])] = values
    result = []
    for k, vector in enumerate(vectors):
        values = found.get(k)
        if values is None:
            raise Failed(f"{folder}/deck.log: no operating point of state {k}")
        watts, outs = 0.0, {}
        for port, level in cell.sources(vdd).items():
            text = values.get(f"i(v{node(port)})")
            if text is None:
                raise Failed(f"{folder}/deck.log: state {k} has no current of v{node(port)}")
            watts += -level * float(text)
        for pin in cell.outputs:
            text = values.get(f"v({node(pin)})")
            if text is None:
                raise Failed(f"{folder}/deck.log: state {k} has no voltage of {pin}")
            outs[pin] = float(text)
        if not math.isfinite(watts) or not all(map(math.isfinite, outs.values())):
            raise Failed(f"{folder}/deck.log: state {k} is not finite")
        full = {h: 0 for h in cell.heads} | vector
        for pin, function in cell.functions.items():
            zero, one = cell.pin_levels(pin, vdd)
            if (outs[pin] < one) if fl.evaluate(function, full) else (outs[pin] > zero):
                raise Failed(f"{folder}/deck.log: in state {fl.minterm(vector)} {pin} is at {outs[pin]:.4f} V, "
                             f"not {fl.evaluate(function, full)}")
        result.append((vector, watts, outs))
    return result


def measure_trial(cell, vdd, trial, path):
    """{"delay": {out: s}, "slew": {out: s}, "charge": {pin: C}, "energy": J (supplies, less the loads' C vdd^2 / 2)}."""
    names = probes(cell, vdd)
    wave = read_wave(path, names, until=trial.stop)
    time = wave["time"]
    head = trial.head
    low, high = cell.pin_levels(head, vdd)
    found = {"delay": {}, "slew": {}, "levels": {}}
    for pin in trial.switching:
        zero, one = cell.pin_levels(pin, vdd)
        delay, slew, first, last = measure_edge(time, wave[f"v({node(head)})"], wave[f"v({node(pin)})"], (low, high),
                                                bool(trial.edge), bool(trial.outs[pin][1]), (zero, one), (head, pin))
        found["delay"][pin], found["slew"][pin], found["levels"][pin] = delay, slew, (first, last)
    for pin in cell.outputs:
        if pin not in trial.switching:
            zero, one = cell.pin_levels(pin, vdd)
            v = wave[f"v({node(pin)})"]
            if (v[-1] > zero) if trial.outs[pin][1] == 0 else (v[-1] < one):
                raise Failed(f"{trial.label()}: {pin} should stay {trial.outs[pin][1]} and ends at {v[-1]:.4f} V")
    start = trial.start
    # The moving pair's two pins only: the others hold still, and their
    # charge over swing is taken from the trials that move them.
    found["charge"] = {pin: pin_charge(time, -wave[f"i(v{node(pin)})"], wave[f"v({node(pin)})"], start)
                       for pair in cell.pairs if head in pair for pin in pair}
    drawn = sum(level * charge(time, -wave[f"i(v{node(port)})"], start) for port, level in cell.sources(vdd).items())
    found["drawn"] = drawn
    found["energy"] = drawn - len(trial.switching) * trial.load_pf * 1e-12 * vdd ** 2 / 2
    return found


def run_corner(cell, corner, run_dir, jobs):
    """All trials and the leakage of one corner; (results by trial key, leakage rows, seconds)."""
    vdd = float(corner["vdd"])
    trials = plan(cell, vdd)
    folder = Path(run_dir) / cell.name / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    # Long trials (slow slews, heavy loads) spread over the workers alike.
    ordered = sorted(trials, key=lambda t: (t.slew_ns, t.load_pf, t.head, t.edge))
    chunks = [ordered[k::jobs] for k in range(jobs)]
    vectors = [dict(zip(cell.heads, levels)) for levels in itertools.product((0, 1), repeat=len(cell.heads))]
    began = time.monotonic()

    def work(k):
        if k == jobs:
            sub = folder / "leakage"
            return ("leakage", read_leakage(run_ngspice(sub, leakage_deck(cell, corner, vectors)), cell, vdd, vectors, sub))
        sub = folder / f"w{k}"
        run_ngspice(sub, trial_deck(cell, corner, chunks[k]))
        out = {}
        for n, trial in enumerate(chunks[k]):
            try:
                out[trial.key] = measure_trial(cell, vdd, trial, sub / f"t{n}.txt")
            except Failed as error:
                raise Failed(f"{corner['name']}, {trial.label()}: {error}")
        return ("trials", out)

    results, leakage = {}, None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for kind, value in pool.map(work, [k for k in range(jobs + 1) if k == jobs or chunks[k]]):
            if kind == "leakage":
                leakage = value
            else:
                results.update(value)
    return trials, results, leakage, time.monotonic() - began


def rounded(value, digits=6):
    return float(f"{value:.{digits}g}")


def corner_data(cell, corner, trials, results, leakage, seconds):
    vdd = float(corner["vdd"])
    by_key = {trial.key: trial for trial in trials}
    data = {"vdd": vdd, "temp": float(corner["temp"]), "models": [line.split()[-1] for line in model_lines(corner)[:-1]],
            "trials": len(trials), "run_s": round(seconds, 1)}
    # Pin capacitance and input energy: the quick slew, the lightest load.
    quick = [t for t in trials if t.slew_ns == QUICK_NS and t.load_pf == LOADS_PF[0]]
    pins = {}
    for head, complement in cell.pairs:
        moved = [t for t in quick if t.head == head]
        for pin in (head, complement):
            low, high = cell.pin_levels(pin, vdd)
            farads = [abs(results[t.key]["charge"][pin]) / (high - low) for t in moved]
            pins[pin] = {"capacitance_pf": rounded(np.mean(farads) * 1e12), "spread_pf": [rounded(min(farads) * 1e12), rounded(max(farads) * 1e12)],
                         "trials": len(farads)}
            # The pin's own edge: the complement falls as its head rises.
            quiet = {edge: [results[t.key]["drawn"] / 2 for t in moved if not t.switching and (t.edge if pin == head else 1 - t.edge) == edge]
                     for edge in (1, 0)}
            if not quiet[0] or not quiet[1]:
                pins[pin]["rise_power_pj"] = pins[pin]["fall_power_pj"] = None
            else:
                pins[pin]["rise_power_pj"] = rounded(np.mean(quiet[1]) * 1e12)
                pins[pin]["fall_power_pj"] = rounded(np.mean(quiet[0]) * 1e12)
    data["pins"] = pins
    arcs = []
    for arc in cell.arcs:
        entry = {key: arc[key] for key in ("pin", "related", "sense", "when")}
        entry["side_states"] = [" ".join(f"{k}={v}" for k, v in side.items()) for side in arc["sides"]]
        spread = {}
        for out_edge, word in ((1, "rise"), (0, "fall")):
            in_edge = out_edge if arc["sense"] == "positive_unate" else 1 - out_edge
            delay, slew, power, per_state = [], [], [], {}
            for slew_ns in SLEWS_NS:
                rows = ([], [], [])
                for load_pf in LOADS_PF:
                    found = []
                    for key, trial in by_key.items():
                        if (trial.head == arc["related"] and trial.edge == in_edge and trial.slew_ns == slew_ns and trial.load_pf == load_pf
                                and arc["pin"] in trial.switching
                                and any(all(trial.state[k] == v for k, v in side.items()) for side in arc["sides"])
                                and trial.outs[arc["pin"]][1] == out_edge):
                            found.append((trial, results[key]))
                    if not found:
                        fail(f"{corner['name']}: no trial makes {fl.arc_text(arc)} {word} at {slew_ns} ns, {load_pf} pF")
                    delays = [r["delay"][arc["pin"]] for _, r in found]
                    slews = [r["slew"][arc["pin"]] for _, r in found]
                    energies = [r["energy"] / len(t.switching) for t, r in found]
                    rows[0].append(rounded(max(delays) * 1e9))
                    rows[1].append(rounded(max(slews) * 1e9))
                    rows[2].append(rounded(np.mean(energies) * 1e12))
                    for t, r in found:
                        state = " ".join(f"{k}={v}" for k, v in sorted(t.state.items()))
                        per_state.setdefault(state, {"delay": [], "transition": []})
                        per_state[state]["delay"].append(rounded(r["delay"][arc["pin"]] * 1e9))
                        per_state[state]["transition"].append(rounded(r["slew"][arc["pin"]] * 1e9))
                    spread.setdefault(word, []).append(max(delays) - min(delays))
                delay.append(rows[0])
                slew.append(rows[1])
                power.append(rows[2])
            entry[f"cell_{word}"] = delay
            entry[f"{word}_transition"] = slew
            entry[f"{word}_power"] = power
            entry[f"{word}_by_side_state"] = {state: {key: [values[i:i + len(LOADS_PF)] for i in range(0, len(values), len(LOADS_PF))]
                                                      for key, values in tables.items()} for state, tables in per_state.items()}
        entry["side_state_spread_ps"] = {word: rounded(max(values) * 1e12, 3) for word, values in spread.items()}
        arcs.append(entry)
    data["arcs"] = arcs
    rows = [{"when": fl.minterm(vector), "value_nw": rounded(watts * 1e9),
             "outputs_v": {pin: rounded(v) for pin, v in outs.items()}} for vector, watts, outs in leakage]
    data["leakage"] = rows
    data["cell_leakage_nw"] = rounded(np.mean([row["value_nw"] for row in rows]))
    return data


def characterise(a):
    global SLEWS_NS, LOADS_PF
    for name, index in (("--slews", a.slews), ("--loads", a.loads)):
        if index is not None and (len(index) < 2 or min(index) <= 0 or any(b <= a for a, b in zip(index, index[1:]))):
            fail(f"{name} takes two or more rising positive numbers")
    SLEWS_NS, LOADS_PF = a.slews or SLEWS_NS, a.loads or LOADS_PF
    config = tomllib.loads(fl.read(a.config))
    cell = Cell(config, a.config, a.cell, a.extracted)
    corners = config.get("corner") or fail(f"{a.config}: no [[corner]]")
    names = [c.get("name") for c in corners]
    for name in a.corner:
        if name not in names:
            fail(f"--corner {name}: no such [[corner]] in {a.config}")
    chosen = [c for c in corners if not a.corner or c["name"] in a.corner]
    check_corners(chosen, a.config)
    hashes = cell.hashes()
    out = Path(a.out)
    previous = {}
    if a.corner and out.exists():  # a partial run keeps the other corners, if they were made from the same netlists
        try:
            old = json.loads(out.read_text())
        except json.JSONDecodeError as error:
            fail(f"{out}: not JSON ({error}); re-make it whole (no --corner)")
        if old.get("netlists") != hashes or old.get("index_1_slew_ns") != SLEWS_NS or old.get("index_2_load_pf") != LOADS_PF:
            fail(f"{out} was made from other netlists or another grid; re-make it whole (no --corner)")
        previous = old.get("corners", {})
    found = {}
    for corner in chosen:
        try:
            trials, results, leakage, seconds = run_corner(cell, corner, a.run, a.jobs)
        except Failed as error:
            fail(str(error))
        found[corner["name"]] = corner_data(cell, corner, trials, results, leakage, seconds)
        print(f"characterise: {cell.name} at {corner['name']}: {len(trials)} trials, {seconds:.1f} s on {a.jobs} worker(s)", flush=True)
    command = f"python3 scripts/characterise.py --config {a.config} --cell {a.cell} --out {a.out} -j {a.jobs}"
    command += "".join(f" --corner {name}" for name in a.corner)
    command += "".join(f" --{name} {' '.join(map(str, index))}" for name, index in (("slews", a.slews), ("loads", a.loads)) if index)
    data = {
        "generated": (f"by scripts/characterise.py on {datetime.date.today().isoformat()}; do not edit. Re-make it "
                      f"(make characterise) whenever the netlists below change (scripts/function_lib.py then refuses it), "
                      f"or the cell's levels, bias, fixture or legal key, the corners, the kit's models or the grid change."),
        "format": FORMAT,
        "command": command,
        "cell": cell.name,
        "netlists": hashes,
        "bench": {"models": "the kit's corner sections, as signoff's arcs decks load them", "fixture": cell.fixture,
                  "sources": "supplies and bias ports at their corner's volts; inputs at their levels",
                  "waveform": "a straight ramp, 20 to 80 % in the slew", "lead_ns": LEAD_NS, "settle_ns": SETTLE_NS,
                  "tmax_ns": TMAX_NS, "options": OPTIONS, "quick_slew_ns": QUICK_NS},
        "thresholds": THRESHOLDS,
        "index_1_slew_ns": SLEWS_NS,
        "index_2_load_pf": LOADS_PF,
        "corners": {**previous, **found},
    }
    data["corners"] = {c["name"]: data["corners"][c["name"]] for c in corners if c["name"] in data["corners"]}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"characterise: wrote {out}")


def measure_main(argv):
    ap = argparse.ArgumentParser(prog="characterise.py measure")
    ap.add_argument("--wave", required=True)
    ap.add_argument("--in", dest="input", required=True)
    ap.add_argument("--out", dest="output", required=True)
    ap.add_argument("--in-levels", nargs=2, type=float, required=True)
    ap.add_argument("--in-edge", choices=("rise", "fall"), required=True)
    ap.add_argument("--out-edge", choices=("rise", "fall"), required=True)
    ap.add_argument("--window", nargs=2, type=float, help="the output's highest 0 and lowest 1")
    ap.add_argument("--until", type=float, help="the time in s that the run must reach")
    ap.add_argument("--current", help="also the charge that this source delivered (its i(V...) vector)")
    ap.add_argument("--from", dest="start", type=float, default=0.0, help="the charge's start, s")
    ap.add_argument("--pin-current", help="also the charge into the input pin's capacitance (its source's i(V...) "
                    "vector), its standing current removed (pin_charge)")
    a = ap.parse_args(argv)
    names = ([f"v({node(a.input)})", f"v({node(a.output)})"] + ([a.current] if a.current else [])
             + ([a.pin_current] if a.pin_current else []))
    try:
        wave = read_wave(a.wave, names, a.until)
        delay, slew, first, last = measure_edge(wave["time"], wave[names[0]], wave[names[1]], a.in_levels, a.in_edge == "rise",
                                                a.out_edge == "rise", a.window, (a.input, a.output))
    except Failed as error:
        fail(str(error))
    print(f"delay_ps {delay * 1e12:.4f}")
    print(f"transition_ps {slew * 1e12:.4f}")
    print(f"first_v {first:.6f}")
    print(f"last_v {last:.6f}")
    if a.current:
        print(f"charge_fc {charge(wave['time'], -wave[a.current], a.start) * 1e15:.6f}")
    if a.pin_current:
        try:
            q = pin_charge(wave["time"], -wave[a.pin_current], wave[names[0]], a.start)
        except Failed as error:
            fail(str(error))
        print(f"pin_charge_fc {q * 1e15:.6f}")


def arcs_main(argv):
    ap = argparse.ArgumentParser(prog="characterise.py arcs")
    ap.add_argument("--config", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--extracted", default="build/extracted")
    a = ap.parse_args(argv)
    config = tomllib.loads(fl.read(a.config))
    cell = Cell(config, a.config, a.cell, a.extracted)
    for arc in cell.arcs:
        sides = "; ".join(" ".join(f"{k}={v}" for k, v in side.items()) for side in arc["sides"])
        print(f"{fl.arc_text(arc)} side states: {sides}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "measure":
        return measure_main(sys.argv[2:])
    if len(sys.argv) > 1 and sys.argv[1] == "arcs":
        return arcs_main(sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--config", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", action="append", default=[], help="only this [[corner]] (repeatable); the others are kept")
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--run", default="build/char", help="run folders, RUN/CELL/CORNER/wK")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="ngspice sessions at once, one thread each")
    ap.add_argument("--slews", type=float, nargs="+", help=f"input slews in ns (default {SLEWS_NS}), for a study of the grid")
    ap.add_argument("--loads", type=float, nargs="+", help=f"output loads in pF (default {LOADS_PF}), for a study of the grid")
    a = ap.parse_args()
    if a.jobs < 1:
        fail("-j takes 1 or more")
    characterise(a)


if __name__ == "__main__":
    main()
