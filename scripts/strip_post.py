#!/usr/bin/env python3
"""Largest VBC and VCE of every npn13G2 in a run of the strip bench."""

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


def part_of(name, parts):
    """The part whose prefix starts the device's top instance, or ''."""
    top = name.split(".")[0]
    for part, prefix in parts:
        if top.startswith(prefix):
            return part
    return ""


def parse_parts(values):
    """[(part, prefix)] of --part NAME=PREFIX options."""
    parts = []
    for value in values:
        part, equals, prefix = value.partition("=")
        if not equals or not re.fullmatch(r"[a-z]\w*", part) or not re.fullmatch(r"x\w+", prefix):
            raise Fail(f"--part {value}: give NAME=PREFIX, a lower-case name and an instance prefix such as xl_")
        if part in {p for p, _ in parts}:
            raise Fail(f"--part {part} is given twice")
        parts.append((part, prefix.lower()))
    return parts


def split_parts(found, parts):
    """{part: devices}: '' holds the devices under no part's prefix; every
    part, and the rest, must hold at least one npn13G2."""
    split = {part: [] for part, _ in [("", ""), *parts]}
    for device in found:
        split[part_of(device[0], parts)].append(device)
    for part, prefix in [("", ""), *parts]:
        if not split[part]:
            where = f"under the instance prefix {prefix}" if part else "outside the parts"
            raise Fail(f"no npn13G2 {where}: part {part or 'rest'} has nothing to measure")
    return split


def figure_name(part, name):
    return f"{part}_{name}" if part else name


def main(argv):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Reads strip_list.txt (ngspice's listing e) and strip_tran.raw (the transient, binary or ASCII) in the "
               "run folder, and prints each device's largest V(b) - V(c) and V(c) - V(e) with their times. Fails on a "
               "missing or garbled file, a part or rest with no npn13G2, or a device node with no vector.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--part", action="append", default=[], metavar="NAME=PREFIX",
                        help="devices whose top instance starts with PREFIX get figures of their own, NAME_vbc_fwd_max "
                             "and NAME_vce_max; vbc_fwd_max and vce_max hold the rest")
    args = parser.parse_args(argv)
    try:
        parts = parse_parts(args.part)
        vectors, time, points, found = run_devices(args.dir)
        split = split_parts(found, parts)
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
    for part in split:
        names = {device[0] for device in split[part]}
        mine = [row for row in rows if row[0] in names]
        worst_vbc = max(mine, key=lambda row: row[2])
        worst_vce = max(mine, key=lambda row: row[4])
        print(f"part {part or 'rest'}: largest vbc at {worst_vbc[0]}, largest vce at {worst_vce[0]}, "
              f"of {len(mine)} npn13G2 over {points} time points")
        print(f"{figure_name(part, 'vbc_fwd_max')} = {worst_vbc[2]:.6f}")
        print(f"{figure_name(part, 'vce_max')} = {worst_vce[4]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
