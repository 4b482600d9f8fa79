#!/usr/bin/env python3
"""The post of signoff's bench strip (benches/strip.sp).

    python3 scripts/strip_post.py [--dir DIR]

Reads what one run of the strip deck wrote in its run folder (DIR, default
$SIGNOFF_DIR, which signoff sets):

    strip_list.txt   ngspice's expanded listing (`listing e`)
    strip_tran.raw   the transient, every node (ngspice raw file, binary or
                     ASCII, real)

It finds every npn13G2 in the listing as scripts/headroom_post.py does (one
VBIC card per instance, whose first three nodes are the device's c, b, e)
and prints one line per device with its largest V(b) - V(c) and V(c) - V(e)
over every time point of the run, then the figures that signoff judges
(volts):

    vbc_fwd_max = largest V(b) - V(c) of any npn13G2 at any time point (a
                  negative value, every junction reverse biased throughout,
                  is printed as it is)
    vce_max = largest V(c) - V(e) of any npn13G2 at any time point

The raw file is read by scripts/quiet_check.py's reader (read_raw), the
project's one reader of ngspice raw files.

Exits 1, with a line "strip_post: error: ..." on stderr, when: no run folder,
a file missing, a garbled listing (as headroom_post), a raw file that is not
one real transient (a plot that is no transient, no time scale, a header
field missing or unreadable, a count that does not match, fewer bytes or
values than the header says, a value that is not finite), no npn13G2 in the
circuit, or a device whose c, b or e node has no vector in the raw file.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import quiet_check  # noqa: E402
from headroom_post import GROUND, Fail, hbt_devices, read  # noqa: E402


def read_transient(path):
    """({node: values}, time, points): the node voltages of a real ngspice
    transient raw file, read by quiet_check.read_raw (binary or ASCII): each
    v(node), and each bare name that is no current."""
    try:
        vectors = quiet_check.read_raw(path, plotname="Transient", bare=False)
    except quiet_check.Fail as error:
        raise Fail(str(error)) from None
    if not vectors:
        raise Fail(f"{path} holds no vector")
    time = next(iter(vectors.values()))[0]
    for name, (t, _) in vectors.items():
        if len(t) != len(time):
            raise Fail(f"{path}: the vector {name} has {len(t)} points, not {len(time)}: more than one plot")
    volts = {}
    for name, (_, values) in vectors.items():
        match = re.fullmatch(r"v\((.*)\)", name)
        if match:
            volts[match[1]] = list(values)
        elif not re.fullmatch(r"i\((.*)\)|.*#branch", name):
            volts.setdefault(name, list(values))
    return volts, list(time), len(time)

LISTING = "strip_list.txt"
RAW = "strip_tran.raw"


def trace(vectors, points, node, device, terminal, path):
    if node in GROUND:
        return [0.0] * points
    if node not in vectors:
        raise Fail(f"npn13G2 {device}: its {terminal} node {node} has no vector in {path}")
    return vectors[node]


def run_devices(folder, listing=LISTING, raw=RAW):
    """(vectors, time, points, [(name, model, vbc, vce)]) of one run folder:
    every npn13G2 of the listing with its V(b) - V(c) and V(c) - V(e) at
    each time point of the raw file. Shared with scripts/bus_post.py."""
    if not folder:
        raise Fail("no run folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise Fail(f"no run folder {folder}")
    listing_path, raw_path = os.path.join(folder, listing), os.path.join(folder, raw)
    devices = hbt_devices(read(listing_path, "listing"), listing_path)
    if not devices:
        raise Fail(f"no npn13G2 in the circuit ({listing} lists none): nothing is measured")
    vectors, time, points = read_transient(raw_path)
    found = []
    for name, model, c, b, e in sorted(devices):
        vc, vb, ve = (trace(vectors, points, node, name, terminal, raw_path)
                      for node, terminal in ((c, "collector"), (b, "base"), (e, "emitter")))
        found.append((name, model, [x - y for x, y in zip(vb, vc)], [x - y for x, y in zip(vc, ve)]))
    return vectors, time, points, found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        vectors, time, points, found = run_devices(args.dir)
        rows = []
        for name, model, vbc, vce in found:
            ibc = max(range(points), key=vbc.__getitem__)
            ice = max(range(points), key=vce.__getitem__)
            rows.append((name, model, vbc[ibc], time[ibc], vce[ice], time[ice]))
    except Fail as error:
        print(f"strip_post: error: {error}", file=sys.stderr)
        return 1
    for name, model, vbc, tbc, vce, tce in rows:
        kit_name = model.replace("npn13g2", "npn13G2")
        print(f"{kit_name} {name}: vbc {vbc:.6f} V at {tbc * 1e9:.4f} ns, vce {vce:.6f} V at {tce * 1e9:.4f} ns")
    worst_vbc = max(rows, key=lambda row: row[2])
    worst_vce = max(rows, key=lambda row: row[4])
    print(f"largest vbc at {worst_vbc[0]}, largest vce at {worst_vce[0]}, of {len(rows)} npn13G2 over {points} time points")
    print(f"vbc_fwd_max = {worst_vbc[2]:.6f}")
    print(f"vce_max = {worst_vce[4]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
