#!/usr/bin/env python3
"""The post of signoff's bench bus (benches/bus.sp).

    python3 scripts/bus_post.py [--dir DIR] [--corner NAME] [--handover T0 T1]

Reads what one run of the bus deck wrote in its run folder (DIR, default
$SIGNOFF_DIR, which signoff sets):

    bus_list.txt   ngspice's expanded listing (`listing e`)
    bus_tran.raw   the transient, every node (ngspice raw file, binary or
                   ASCII, real)

It finds every npn13G2 and reads the raw file through scripts/strip_post.py's
run_devices (headroom_post's listing reader, quiet_check's raw reader).
It prints one line per device with its largest V(b) - V(c) and V(c) - V(e)
over the run and over the handover window, then, with the corner's name
(--corner, default $SIGNOFF_CORNER), the figures that signoff judges (volts,
picoseconds):

    vbc_fwd_max   largest V(b) - V(c) of any npn13G2 at any time point (a
                  negative value is printed as it is)
    vce_max       largest V(c) - V(e) of any npn13G2 at any time point
    hand_vbc_max  largest V(b) - V(c) of any npn13G2 from T0 to T1 (default
                  4 ns to 5.9 ns: the deck's handover, driver 1 off and
                  driver 2 on at 4 ns)
    settle_ps     from T0 until the bus's differential voltage
                  V(BY_N) - V(BY) last lies more than 2 % of its value at
                  T1 away from that value, in ps (0 when it never leaves
                  that band after T0); also printed: the least and the
                  greatest differential in the window, and the lower bus
                  line's least voltage there

Exits 1, with a line "bus_post: error: ..." on stderr, when: no run folder,
a file missing, a garbled listing, a raw file that is not one real transient
(as strip_post), no npn13G2 in the circuit, a device whose c, b or e node
has no vector, no by or by_n vector, a window that is empty, reversed or
not inside the run, or a differential at T1 too small to judge (under
1 mV: the bus carries no data there).
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from headroom_post import Fail  # noqa: E402
from strip_post import run_devices  # noqa: E402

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
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "(no corner given)"))
    parser.add_argument("--handover", nargs=2, type=float, default=(4e-9, 5.9e-9), metavar=("T0", "T1"))
    args = parser.parse_args(argv)
    start, end = args.handover
    try:
        vectors, time, points, found = run_devices(args.dir, LISTING, RAW)
        raw_path = os.path.join(args.dir, RAW)
        if not (time[0] <= start < end <= time[-1]):
            raise Fail(f"the handover window {start * 1e9:g} to {end * 1e9:g} ns is not inside the run "
                       f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
        window = [k for k in range(points) if start <= time[k] <= end]
        for node in ("by", "by_n"):
            if node not in vectors:
                raise Fail(f"{raw_path} has no vector of the bus line {node}")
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
    worst_vbc = max(rows, key=lambda row: row[2])
    worst_vce = max(rows, key=lambda row: row[4])
    worst_hand = max(rows, key=lambda row: row[6])
    print(f"corner {args.corner}: largest vbc at {worst_vbc[0]}, largest vce at {worst_vce[0]}, largest handover vbc "
          f"at {worst_hand[0]}, of {len(rows)} npn13G2 over {points} time points")
    print(f"corner {args.corner}: handover {start * 1e9:g} to {end * 1e9:g} ns: bus differential {final:.6f} V at the end, "
          f"least {least:.6f} V, greatest {greatest:.6f} V; lower bus line least {low_line:.6f} V")
    print(f"vbc_fwd_max = {worst_vbc[2]:.6f}")
    print(f"vce_max = {worst_vce[4]:.6f}")
    print(f"hand_vbc_max = {worst_hand[6]:.6f}")
    print(f"settle_ps = {settle_s * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
