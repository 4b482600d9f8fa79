#!/usr/bin/env python3
"""Writes the cases of tests/cli/test_quiet_check.sh: one folder each, with a
quiet.raw and a run.log as a run of benches/quiet.sp leaves them (small,
made up here; no simulation). Run from anywhere:

    python3 tests/cases/quiet/make_cases.py [--out DIR]

(DIR default: this folder; tests/cli/test_quiet_check.sh writes them again
into a scratch folder and compares.)

Every trace is flat but for a few samples: in the settling period (0 to
127 ns) a spike larger than any in the window, which the check must leave
out; in the window, one sample up and one down. Each figure is then known
by construction (the second reading must find it):

    ipp = (up - down) in uA; ratio = ipp_cmux / ipp_kit.

Cases (the test says which pass and which fail):
  max_first      binary, one plot; in every trace the window's largest
                 sample comes before its least; ipp_ratio_clock_edge >
                 ipp_ratio_clock_mid
  min_first      binary, one plot; the least before the largest;
                 ipp_ratio_clock_mid > ipp_ratio_clock_edge
  binary_plots   binary, three plots (one per select case, each its own
                 time scale), as benches/quiet.sp writes (one transient per
                 case); clock_mid's traces with the least sample first
  ascii_plots    as binary_plots, in ASCII
  off_1p9        as max_first, ipp_kit_clock_mid printed 1.9 % high
  off_2p1        as max_first, ipp_kit_clock_mid printed 2.1 % high
  clock_smaller  as min_first, ipp_ratio_clock printed as the smaller
                 clock ratio (edge's)
  no_supply      the vector icc_cmux_held left out
  truncated      max_first's raw file cut 100 bytes short
  garbled_header "No. Points:" not a count
  no_raw         run.log alone
  bad_line       the line of ipp_ratio_held reads "0.2x"
  no_line        the line of ipp_kit_vss_clock_edge left out
  short_time     the time scale ends at 200 ns
"""

import argparse
import os
import shutil
import struct

HERE = os.path.dirname(os.path.abspath(__file__))
MODES = ("held", "clock_edge", "clock_mid")
VECTORS = ("icc_cmux", "iee_cmux", "idd_kit", "iss_kit")
FIGURE = {"icc_cmux": "ipp_cmux", "iee_cmux": "ipp_cmux_vee", "idd_kit": "ipp_kit", "iss_kit": "ipp_kit_vss"}
NS = 1e-9


def times(end=254):
    """10 ns steps, the end, and the sample times of the spikes in between (ns)."""
    return sorted(t for t in {float(k) for k in range(0, end, 10)} | {float(end), 50.5, 140.5, 200.5, 230.25} if t <= end)


def trace(ts, base, up, down, up_first):
    """uA values at ts (ns): base, +up and -down (uA) in the window, and a settling spike of 3 x (up + down)."""
    t_up, t_down = (140.5, 200.5) if up_first else (200.5, 140.5)
    out = []
    for t in ts:
        v = base
        if t == 50.5:
            v = base + 3 * (up + down)
        elif t == t_up:
            v = base + up
        elif t == t_down:
            v = base - down
        out.append(v * 1e-6)
    return out


# (base, up, down) in uA per vector and mode; chosen so that no two figures are equal.
SHAPES = {
    "max_first": {
        "held": {"icc_cmux": (-600, 20, 30), "iee_cmux": (600, 40, 15), "idd_kit": (-5, 90, 160), "iss_kit": (5, 200, 130)},
        "clock_edge": {"icc_cmux": (-610, 150, 170), "iee_cmux": (610, 160, 120), "idd_kit": (-10, 200, 450), "iss_kit": (10, 560, 230)},
        "clock_mid": {"icc_cmux": (-612, 100, 120), "iee_cmux": (612, 110, 90), "idd_kit": (-18, 120, 380), "iss_kit": (18, 400, 135)},
    },
}
# min_first: the clock_mid ratio the larger
SHAPES["min_first"] = {
    "held": SHAPES["max_first"]["held"],
    "clock_edge": SHAPES["max_first"]["clock_edge"],
    "clock_mid": {"icc_cmux": (-612, 130, 150), "iee_cmux": (612, 110, 90), "idd_kit": (-18, 120, 300), "iss_kit": (18, 400, 135)},
}


def figures(shapes):
    out = {}
    for mode in MODES:
        for vec in VECTORS:
            _, up, down = shapes[mode][vec]
            out[f"{FIGURE[vec]}_{mode}"] = float(up + down)
        out[f"ipp_ratio_{mode}"] = out[f"ipp_cmux_{mode}"] / out[f"ipp_kit_{mode}"]
    out["ipp_ratio_clock"] = max(out["ipp_ratio_clock_edge"], out["ipp_ratio_clock_mid"])
    return out


ORDER = [f"{stem}_{mode}" for mode in MODES for stem in ("ipp_cmux", "ipp_kit", "ipp_ratio", "ipp_cmux_vee", "ipp_kit_vss")] + ["ipp_ratio_clock"]


def log_text(case, values, override=None, drop=()):
    override = override or {}
    lines = [f"* written by tests/cases/quiet/make_cases.py (case {case}): ngspice's output as a run leaves it",
             "", "Note: No compatibility mode selected!", "", "Circuit: * run at tt, 1.6 v, 27 c", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 31"]
    for name in ORDER:
        if name in drop:
            continue
        text = override.get(name, f"{values[name]:.10g}")
        lines.append(f"{name} = {text}")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def header(case, names, npoints, form, plotname="Transient Analysis", points_text=None):
    lines = [f"Title: written by tests/cases/quiet/make_cases.py (case {case})",
             "Date: Sun Dec 20 09:00:00  2026", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points_text or npoints}", "Variables:",
             "\t0\ttime\ttime", *[f"\t{k}\ti({name})\tcurrent" for k, name in enumerate(names, 1)], f"{form}:"]
    return ("\n".join(lines) + "\n").encode()


def binary_plot(case, names, columns, **kw):
    ts = columns[0]
    data = header(case, names, len(ts), "Binary", **kw)
    for k in range(len(ts)):
        data += struct.pack(f"<{len(columns)}d", *(col[k] for col in columns))
    return data


def ascii_plot(case, names, columns):
    ts = columns[0]
    out = header(case, names, len(ts), "Values").decode()
    for k in range(len(ts)):
        # a blank line after each point, as ngspice writes it
        out += f" {k}\t{columns[0][k]:.15e}\n" + "".join(f"\t{col[k]:.15e}\n" for col in columns[1:]) + "\n"
    return out.encode()


def one_plot_columns(shapes, up_first, end=254, leave_out=()):
    ts = times(end)
    names, columns = [], [[t * NS for t in ts]]
    for mode in MODES:
        for vec in VECTORS:
            name = f"{vec}_{mode}"
            if name in leave_out:
                continue
            names.append(name)
            columns.append(trace(ts, *shapes[mode][vec], up_first))
    return names, columns


OUT = HERE


def write(case, raw=None, log=None):
    folder = os.path.join(OUT, case)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    if raw is not None:
        with open(os.path.join(folder, "quiet.raw"), "wb") as f:
            f.write(raw)
    if log is not None:
        with open(os.path.join(folder, "run.log"), "w") as f:
            f.write(log)


def main():
    global OUT
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=HERE)
    OUT = parser.parse_args().out
    first, second = SHAPES["max_first"], SHAPES["min_first"]
    f1, f2 = figures(first), figures(second)
    assert f1["ipp_ratio_clock_edge"] > f1["ipp_ratio_clock_mid"]
    assert f2["ipp_ratio_clock_mid"] > f2["ipp_ratio_clock_edge"]
    raw1 = binary_plot("max_first", *one_plot_columns(first, True))
    raw2 = binary_plot("min_first", *one_plot_columns(second, False))

    write("max_first", raw1, log_text("max_first", f1))
    write("min_first", raw2, log_text("min_first", f2))

    for case, plot in (("binary_plots", binary_plot), ("ascii_plots", ascii_plot)):
        plots = b""
        for mode in MODES:
            ts = times()
            names = [f"{vec}_{mode}" for vec in VECTORS]
            columns = [[t * NS for t in ts]] + [trace(ts, *first[mode][vec], mode != "clock_mid") for vec in VECTORS]
            plots += plot(case, names, columns)
        write(case, plots, log_text(case, f1))

    for case, factor in (("off_1p9", 1.019), ("off_2p1", 1.021)):
        write(case, raw1, log_text(case, f1, {"ipp_kit_clock_mid": f"{f1['ipp_kit_clock_mid'] * factor:.10g}"}))
    write("clock_smaller", raw2, log_text("clock_smaller", f2, {"ipp_ratio_clock": f"{f2['ipp_ratio_clock_edge']:.10g}"}))
    write("no_supply", binary_plot("no_supply", *one_plot_columns(first, True, leave_out=("icc_cmux_held",))),
          log_text("no_supply", f1))
    write("truncated", raw1[:-100], log_text("truncated", f1))
    write("garbled_header", binary_plot("garbled_header", *one_plot_columns(first, True), points_text="2x5"),
          log_text("garbled_header", f1))
    write("no_raw", None, log_text("no_raw", f1))
    write("bad_line", raw1, log_text("bad_line", f1, {"ipp_ratio_held": "0.2x"}))
    write("no_line", raw1, log_text("no_line", f1, drop=("ipp_kit_vss_clock_edge",)))
    write("short_time", binary_plot("short_time", *one_plot_columns(first, True, end=200)), log_text("short_time", f1))


if __name__ == "__main__":
    main()
