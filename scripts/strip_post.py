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

Exits 1, with a line "strip_post: error: ..." on stderr, when: no run folder,
a file missing, a garbled listing (as headroom_post), a raw file that is not
one real transient (no time vector, a header field missing or unreadable, a
count that does not match, fewer bytes or values than the header says, a
value that is not finite), no npn13G2 in the circuit, or a device whose c, b
or e node has no vector in the raw file.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from headroom_post import GROUND, Fail, hbt_devices, read  # noqa: E402

LISTING = "strip_list.txt"
RAW = "strip_tran.raw"


def read_raw(path):
    """(names, columns): the vectors of a real ngspice transient raw file, by lower-case name."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise Fail(f"no raw file {path}") from None
    except OSError as error:
        raise Fail(f"cannot read raw file {path}: {error}") from None
    binary = data.find(b"\nBinary:\n")
    values = data.find(b"\nValues:\n")
    if binary < 0 and values < 0:
        raise Fail(f"{path} has no 'Binary:' or 'Values:' line: not an ngspice raw file, or cut short")
    cut = binary if binary >= 0 and (values < 0 or binary < values) else values
    try:
        head = data[:cut].decode("ascii")
    except UnicodeDecodeError:
        raise Fail(f"{path}: the header is not text") from None
    lines = head.split("\n")
    try:
        at = lines.index("Variables:")
    except ValueError:
        raise Fail(f"{path} has no 'Variables:' line") from None
    fields = {}
    for line in lines[:at]:
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if "Transient" not in fields.get("Plotname", ""):
        raise Fail(f"{path} holds no transient (Plotname: {fields.get('Plotname', 'none')})")
    if fields.get("Flags") != "real":
        raise Fail(f"{path}: Flags '{fields.get('Flags')}', not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise Fail(f"{path}: no readable 'No. Variables' or 'No. Points'") from None
    if count < 2 or points < 1:
        raise Fail(f"{path}: {count} variables, {points} points")
    variables = [line.split() for line in lines[at + 1:] if line.strip()]
    if len(variables) != count:
        raise Fail(f"{path}: {len(variables)} variable lines where 'No. Variables' says {count}")
    names = []
    for index, variable in enumerate(variables):
        if len(variable) < 3 or variable[0] != str(index):
            raise Fail(f"{path}: garbled variable line {' '.join(variable)[:80]}")
        names.append(variable[1].lower())
    if names[0] != "time":
        raise Fail(f"{path}: the first vector is {names[0]}, not time")
    columns = [[] for _ in names]
    if cut == binary:
        import struct
        body = data[binary + len(b"\nBinary:\n"):]
        need = 8 * count * points
        if len(body) < need:
            raise Fail(f"{path}: {len(body)} bytes of values where {count} x {points} doubles need {need}: cut short")
        flat = struct.unpack(f"<{count * points}d", body[:need])
        for i in range(count):
            columns[i] = flat[i::count]
    else:
        words = data[values + len(b"\nValues:\n"):].decode("ascii", errors="replace").split()
        if len(words) != points * (count + 1):
            raise Fail(f"{path}: {len(words)} words of values where {points} points of {count} need {points * (count + 1)}: cut short or garbled")
        for p in range(points):
            row = words[p * (count + 1):(p + 1) * (count + 1)]
            if row[0] != str(p):
                raise Fail(f"{path}: point {p} is numbered '{row[0]}'")
            for i, word in enumerate(row[1:]):
                try:
                    columns[i].append(float(word))
                except ValueError:
                    raise Fail(f"{path}: point {p}, vector {names[i]}: '{word[:40]}' is not a number") from None
    for name, column in zip(names, columns):
        if not all(math.isfinite(v) for v in column):
            raise Fail(f"{path}: vector {name} holds a value that is not finite")
    by_name = {}
    for name, column in zip(names, columns):
        match = re.fullmatch(r"v\((.*)\)", name)
        by_name[match[1] if match else name] = column
    return by_name, points


def trace(vectors, points, node, device, terminal, path):
    if node in GROUND:
        return [0.0] * points
    if node not in vectors:
        raise Fail(f"npn13G2 {device}: its {terminal} node {node} has no vector in {path}")
    return vectors[node]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise Fail("no run folder: give --dir or set SIGNOFF_DIR")
        if not os.path.isdir(args.dir):
            raise Fail(f"no run folder {args.dir}")
        listing_path, raw_path = os.path.join(args.dir, LISTING), os.path.join(args.dir, RAW)
        devices = hbt_devices(read(listing_path, "listing"), listing_path)
        if not devices:
            raise Fail(f"no npn13G2 in the circuit ({LISTING} lists none): nothing is measured")
        vectors, points = read_raw(raw_path)
        time = vectors["time"]
        rows = []
        for name, model, c, b, e in sorted(devices):
            vc, vb, ve = (trace(vectors, points, node, name, terminal, raw_path)
                          for node, terminal in ((c, "collector"), (b, "base"), (e, "emitter")))
            vbc = [x - y for x, y in zip(vb, vc)]
            vce = [x - y for x, y in zip(vc, ve)]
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
