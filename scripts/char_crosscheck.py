#!/usr/bin/env python3
"""Recompute one delay of lib/char/CELL.json from a raw waveform, apart from
scripts/characterise.py.

    PDK=ihp-sg13g2 python3 scripts/char_crosscheck.py [--data lib/char/cmux2_x1.json]
        [--corner tt] [--related A] [--pin Y] [--edge rise] [--state "B=1 S0=0"]
        [--slew 0.05] [--load 0.01] [--run build/char_crosscheck]

Writes its own deck from the text below (not characterise.py's code): the
corner's model sections, build/extracted/CELL.spice and the fixture's
extractions, the sources of the [[cell]]'s bias and levels, the related pair
ramping straight (20 to 80 % in the slew, so level to level in slew / 0.6),
the other pairs held at the state, the load on each output. One ngspice run
(the kit's .spiceinit beside the deck, one thread) writes the raw waveform
with wrdata and measures the same delay with ngspice's own meas. Then numpy
reads the waveform and finds, by np.interp on the output's one monotone
stretch, the output's 50 % (of its first and last value) less the input's
50 % (of its levels).

Fails (exit 1) if the numpy figure and the data file's figure for that side
state differ by more than 0.1 ps, if ngspice's meas differs from numpy by
more than 0.1 ps, on a missing or garbled waveform, an ngspice error or a
data file without that entry. Prints the three figures.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

TOLERANCE_PS = 0.1


def die(message):
    sys.stderr.write("char_crosscheck: " + message + "\n")
    sys.exit(1)


def level(text, vdd):
    expression = str(text).replace("vdd", repr(vdd))
    if not re.fullmatch(r"[-+*/().\deE\s]+", expression):
        die(f"{text!r} is no level")
    return float(eval(expression, {"__builtins__": {}}))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--data", default="lib/char/cmux2_x1.json")
    ap.add_argument("--config", default="signoff/bexlay.toml")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--related", default="A")
    ap.add_argument("--pin", default="Y")
    ap.add_argument("--edge", default="rise", choices=("rise", "fall"), help="the output's edge")
    ap.add_argument("--state", default="B=1 S0=0", help="the other pairs' levels")
    ap.add_argument("--slew", type=float, default=0.05, help="ns, 20 to 80 %%")
    ap.add_argument("--load", type=float, default=0.01, help="pF on each output")
    ap.add_argument("--run", default="build/char_crosscheck")
    a = ap.parse_args()

    try:
        data = json.loads(Path(a.data).read_text())
        config = tomllib.loads(Path(a.config).read_text())
    except (OSError, ValueError) as error:
        die(f"cannot read {a.data} or {a.config}: {error}")
    cell = data.get("cell")
    entry = next((e for e in config.get("cell", []) if e.get("name") == cell), None)
    corner = next((c for c in config.get("corner", []) if c.get("name") == a.corner), None)
    if entry is None or corner is None:
        die(f"no [[cell]] {cell} or [[corner]] {a.corner} in {a.config}")
    figures = data.get("corners", {}).get(a.corner)
    if not figures:
        die(f"{a.data} has no corner {a.corner}")
    slews, loads = data["index_1_slew_ns"], data["index_2_load_pf"]
    if a.slew not in slews or a.load not in loads:
        die(f"slew {a.slew} ns or load {a.load} pF is no grid point of {a.data}")
    i, j = slews.index(a.slew), loads.index(a.load)
    state = dict(word.split("=") for word in a.state.split())
    stored = None
    for arc in figures["arcs"]:
        if arc["related"] == a.related and arc["pin"] == a.pin:
            table = arc.get(f"{a.edge}_by_side_state", {}).get(" ".join(f"{k}={v}" for k, v in sorted(state.items())))
            if table:
                stored = table["delay"][i][j]
                sense = arc["sense"]
    if stored is None:
        die(f"{a.data}: no delay of {a.related} -> {a.pin} {a.edge} in side state {a.state}")

    vdd, temp = float(corner["vdd"]), float(corner["temp"])
    out_rises = a.edge == "rise"
    in_rises = out_rises if sense == "positive_unate" else not out_rises
    pairs = re.findall(r"\(\s*(\w+)\s*\^\s*(\w+)\s*\)", entry["legal"])
    levels = {pin: [level(x, vdd) for x in pair] for pin, pair in entry["levels"].items()}
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    p = corner["process"]
    dio = p if p in ("ss", "ff") else "tt"
    ramp = a.slew * 1e-9 / 0.6
    t0, stop = 50e-12, 50e-12 + ramp + 2e-9
    lines = [f"* char_crosscheck: {cell} at {a.corner}, {a.related} -> {a.pin} {a.edge}, {a.state}",
             f".lib {models}/cornerMOSlv.lib mos_{p}", f".lib {models}/cornerMOShv.lib mos_{p}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}", f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}", f".lib {models}/cornerDIO.lib dio_{dio}",
             f".include {models}/sg13g2_bondpad.lib", f".temp {temp}", f".param vdd={vdd}"]
    for name in data["netlists"]:
        lines.append(f'.include "{Path("build/extracted", name + ".spice").resolve()}"')
    ports = entry["ports"].split()
    lines.append(f"xdut {' '.join(ports)} {cell}")
    lines.append(f"vvcc VCC 0 {vdd}")
    lines.append("vvee VEE 0 0")
    for port, value in entry.get("bias", {}).items():
        if value != "open":
            lines.append(f"vb_{port} {port} 0 {level(value, vdd)}")
    lines += entry.get("fixture", "").splitlines()
    for head, complement in pairs:
        for pin, invert in ((head, False), (complement, True)):
            low, high = levels[pin]
            if head == a.related:
                start, end = (low, high) if in_rises != invert else (high, low)
                lines.append(f"v_{pin} {pin} 0 pwl(0 {start} {t0} {start} {t0 + ramp} {end})")
            else:
                on = state[head] == "1"
                lines.append(f"v_{pin} {pin} 0 {high if on != invert else low}")
    outputs = [pin for pin in entry["levels"] if pin not in [x for pair in pairs for x in pair]]
    for pin in outputs:
        lines.append(f"c_{pin} {pin} 0 {a.load}p")
    low, high = levels[a.related]
    mid = (low + high) / 2
    lines += [".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9",
              ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
              f"tran 1e-12 {stop} 0 5e-12",
              f"wrdata wave.txt v({a.related.lower()}) v({a.pin.lower()})",
              f"meas tran tin when v({a.related.lower()})={mid} {'rise' if in_rises else 'fall'}=1",
              f"meas tran first find v({a.pin.lower()}) at=0",
              f"meas tran last find v({a.pin.lower()}) at={stop * 0.99999}",
              "let half = (first + last) / 2",
              f"meas tran tout when v({a.pin.lower()})=$&half {'rise' if out_rises else 'fall'}=1",
              "let meas_delay = tout - tin", "print meas_delay", "quit", ".endc", ".end"]
    folder = Path(a.run)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode or re.search(r"^\s*(Error|error:)|Timestep too small|aborted|failed", log, re.M):
        die(f"ngspice failed: see {folder}/deck.log")
    found = re.search(r"^meas_delay = (\S+)", log, re.M)
    if not found:
        die(f"no meas_delay in {folder}/deck.log")
    meas_ps = float(found[1]) * 1e12

    # numpy, by hand: the input's 50 % and the output's 50 % of its first and last value.
    try:
        rows = Path(folder / "wave.txt").read_text().split("\n")
        wave = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except (OSError, ValueError) as error:
        die(f"cannot read {folder}/wave.txt: {error}")
    if wave.ndim != 2 or wave.shape[1] != 3 or not np.isfinite(wave).all():
        die(f"{folder}/wave.txt is not time, input, output")
    time, vin, vout = wave.T
    sign_in, sign_out = (1 if in_rises else -1), (1 if out_rises else -1)
    k = np.argmax(sign_in * vin >= sign_in * mid)           # the first sample at or past 50 %
    t_in = np.interp(sign_in * mid, sign_in * vin[k - 1:k + 1], time[k - 1:k + 1])
    half = (vout[0] + vout[-1]) / 2
    k = np.argmax(sign_out * vout >= sign_out * half)
    t_out = np.interp(sign_out * half, sign_out * vout[k - 1:k + 1], time[k - 1:k + 1])
    numpy_ps = (t_out - t_in) * 1e12
    stored_ps = stored * 1e3
    print(f"char_crosscheck: {cell} at {a.corner}, {a.related} -> {a.pin} {a.edge} ({a.state}), slew {a.slew * 1e3:g} ps, load {a.load * 1e3:g} fF")
    print(f"  data file {stored_ps:.3f} ps; numpy on {folder}/wave.txt {numpy_ps:.3f} ps; ngspice meas {meas_ps:.3f} ps")
    bad = [f"{name} differs by {abs(x - numpy_ps):.3f} ps" for name, x in (("the data file", stored_ps), ("ngspice's meas", meas_ps))
           if abs(x - numpy_ps) > TOLERANCE_PS]
    if bad:
        die("; ".join(bad) + f" (allowed {TOLERANCE_PS} ps)")
    print(f"  PASS: within {TOLERANCE_PS} ps")


if __name__ == "__main__":
    main()
