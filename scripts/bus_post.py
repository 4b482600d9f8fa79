#!/usr/bin/env python3
"""Largest VBC and VCE of every npn13G2 in a run of the bus bench, and the bus's settling."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from headroom_post import Fail  # noqa: E402
from strip_post import figure_name, parse_parts, run_devices, split_parts  # noqa: E402

LISTING = "bus_list.txt"
RAW = "bus_tran.raw"
BAND = 0.02          # settled: within 2 % of the final differential
LEAST_SWING = 1e-3   # V; a final differential under this carries no data


def at_time(time, values, when):
    """values linearly interpolated at time when (inside the run)."""
    for k in range(1, len(time)):
        if time[k] >= when:
            t0, t1 = time[k - 1], time[k]
            if t1 == t0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)
    raise Fail(f"time {when} is past the run's end {time[-1]}")


def settle(time, diff, start, end):
    """(settle time from start in s, final differential, least, greatest)
    of diff over [start, end]."""
    final = at_time(time, diff, end)
    if abs(final) < LEAST_SWING:
        raise Fail(f"the bus's differential at {end * 1e9:g} ns is {final * 1e3:.3f} mV: no data to settle to")
    window = [k for k in range(len(time)) if start <= time[k] <= end]
    if not window:
        raise Fail(f"no time point from {start * 1e9:g} to {end * 1e9:g} ns")
    outside = [k for k in window if abs(diff[k] - final) > BAND * abs(final)]
    last = time[outside[-1]] - start if outside else 0.0
    values = [diff[k] for k in window]
    return last, final, min(values), max(values)


def main(argv):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Reads bus_list.txt (ngspice's listing e) and bus_tran.raw (the transient, binary or ASCII) in the run "
               "folder. settle_ps is the time from T0 until the bus's differential V(BY_N) - V(BY) last lies more than "
               "2 %% of its value at T1 away from that value (0 when it never leaves that band). Fails on a missing or "
               "garbled file, a part or rest with no npn13G2, a device node or bus line with no vector, a window that "
               "is empty, reversed or not inside the run, or a differential at T1 under 1 mV.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "(no corner given)"),
                        help="the corner's name for the report (default $SIGNOFF_CORNER)")
    parser.add_argument("--handover", nargs=2, type=float, default=(4e-9, 5.9e-9), metavar=("T0", "T1"),
                        help="the handover window in s (default 4 ns to 5.9 ns)")
    parser.add_argument("--part", action="append", default=[], metavar="NAME=PREFIX",
                        help="devices whose top instance starts with PREFIX get figures of their own (NAME_vbc_fwd_max, "
                             "NAME_vce_max, NAME_hand_vbc_max); the bare names hold the rest, whose bus is by, by_n")
    args = parser.parse_args(argv)
    start, end = args.handover
    try:
        parts = parse_parts(args.part)
        vectors, time, points, found = run_devices(args.dir, LISTING, RAW)
        split = split_parts(found, parts)
        raw_path = os.path.join(args.dir, RAW)
        if not (time[0] <= start < end <= time[-1]):
            raise Fail(f"the handover window {start * 1e9:g} to {end * 1e9:g} ns is not inside the run "
                       f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
        window = [k for k in range(points) if start <= time[k] <= end]
        for line in ("by", "by_n"):
            if line not in vectors:
                raise Fail(f"{raw_path} has no vector of the bus line {line}")
        diff = [n - p for n, p in zip(vectors["by_n"], vectors["by"])]
        settle_s, final, least, greatest = settle(time, diff, start, end)
        low_line = min(min(vectors["by"][k], vectors["by_n"][k]) for k in window)
        rows = []
        for name, model, vbc, vce in found:
            ibc = max(range(points), key=vbc.__getitem__)
            ice = max(range(points), key=vce.__getitem__)
            ihand = max(window, key=vbc.__getitem__)
            rows.append((name, model, vbc[ibc], time[ibc], vce[ice], time[ice], vbc[ihand], time[ihand]))
    except Fail as error:
        print(f"bus_post: error: {error}", file=sys.stderr)
        return 1
    for name, model, vbc, tbc, vce, tce, hvbc, thand in rows:
        kit_name = model.replace("npn13g2", "npn13G2")
        print(f"{kit_name} {name}: vbc {vbc:.6f} V at {tbc * 1e9:.4f} ns, vce {vce:.6f} V at {tce * 1e9:.4f} ns, "
              f"handover vbc {hvbc:.6f} V at {thand * 1e9:.4f} ns")
    for part in split:
        names = {device[0] for device in split[part]}
        mine = [row for row in rows if row[0] in names]
        worst_vbc = max(mine, key=lambda row: row[2])
        worst_vce = max(mine, key=lambda row: row[4])
        worst_hand = max(mine, key=lambda row: row[6])
        label = f"corner {args.corner}: part {part or 'rest'}" if parts else f"corner {args.corner}"
        print(f"{label}: largest vbc at {worst_vbc[0]}, largest vce at {worst_vce[0]}, largest handover vbc "
              f"at {worst_hand[0]}, of {len(mine)} npn13G2 over {points} time points")
        print(f"{figure_name(part, 'vbc_fwd_max')} = {worst_vbc[2]:.6f}")
        print(f"{figure_name(part, 'vce_max')} = {worst_vce[4]:.6f}")
        print(f"{figure_name(part, 'hand_vbc_max')} = {worst_hand[6]:.6f}")
    print(f"corner {args.corner}: handover {start * 1e9:g} to {end * 1e9:g} ns: bus differential {final:.6f} V at the end, "
          f"least {least:.6f} V, greatest {greatest:.6f} V; lower bus line least {low_line:.6f} V")
    print(f"settle_ps = {settle_s * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
