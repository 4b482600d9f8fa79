#!/usr/bin/env python3
"""Writes pin_rc_rise.txt and pin_rc_fall.txt (test inputs of
tests/cli/test_characterise.sh) beside this script: A ramps between 1.15 and
1.40 V from 50 to 150 ps, Y is taken from rise_ok.txt / fall_ok.txt, and
i(va) (ngspice's sign: positive into the source's + node) is that of 6 fF
plus 20 kOhm to 1.275 V on A. At the ramp's two corners the capacitor's
current is half its ramp value, so that the trapezoid rule integrates it to
6 fF x 0.25 V exactly. Run: python3 tests/cases/characterise/make_pin_rc.py
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
C, G, VMID = 6e-15, 1 / 20000.0, 1.275

for name, rising, yfile in (("pin_rc_rise.txt", True, "rise_ok.txt"), ("pin_rc_fall.txt", False, "fall_ok.txt")):
    rows = [line.split() for line in open(os.path.join(HERE, yfile)).read().split("\n")[1:] if line.strip()]
    out = ["time v(a) v(y) i(va)"]
    for r in rows:
        t = float(r[0])
        f = min(max((t - 50e-12) / 100e-12, 0), 1)
        v = 1.15 + 0.25 * f if rising else 1.40 - 0.25 * f
        slope = 0.25 / 100e-12 * (1 if rising else -1)
        if 50e-12 < t < 150e-12:
            icap = C * slope
        elif abs(t - 50e-12) < 1e-15 or abs(t - 150e-12) < 1e-15:
            icap = C * slope / 2
        else:
            icap = 0.0
        out.append("%.8e %.8e %s %.8e" % (t, v, r[2], -(icap + G * (v - VMID))))
    with open(os.path.join(HERE, name), "w") as stream:
        stream.write("\n".join(out) + "\n")
