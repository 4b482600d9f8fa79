# Export the kit PCell variants that the synthesis netlists use, one GDS each.
#
#   bash scripts/klayout_run.sh build/pcells \
#     -zz -r scripts/export_pcells.py -rd out=build/pcells -rd variants="npn13G2:Nx=1 rppd:w=0.5u,l=2u,b=0"
#
# scripts/klayout_run.sh sets KLAYOUT_PATH to the kit's klayout folder and
# gives KLayout its own TMPDIR in the run folder: the kit's PCell library
# writes fixed-name files into the temporary folder, so KLayout runs sharing
# one collide.
# or -rd netlists="cells/a.sp cells/b.sp": every npn13G2, rppd, rsil and cap_cmim
# line of those netlists is read for its parameters.
#
# A variant's file is build/pcells/NAME.gds, with NAME the device followed by
# its parameters sorted by key, each as _key=value (value as the netlist
# writes it, SI prefix kept): npn13G2_Nx=1.gds, rppd_b=0_l=2u_w=0.5u.gds.
# bexlay synth computes the same name and, when the file is missing, prints
# this command. The GDS top cell is named like the file with '=' dropped and
# '.' written 'p' (npn13G2_Nx1, rppd_b0_l2u_w0p5u): Magic and netgen read
# plain cell names only.
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_statements import statements  # noqa: E402  (shared with scripts/synth_lvs.py)

PCELL_DEVICES = ("npn13G2", "rppd", "rsil", "cap_cmim")
# The parameters drawn: passed to the PCell and kept in the variant's name.
DRAWN = {
    "npn13G2": ("Nx",),
    "rppd": ("w", "l", "b"),
    "rsil": ("w", "l", "b"),
    "cap_cmim": ("w", "l"),
}
# Every other parameter the kit's model takes, with the one value that may
# pass (the PCell's default, so the drawing has it). Any other value is
# refused here and by bexlay synth, which gives the reason; neither drops it.
# The same table as src/device/params.cpp (tests/unit/test_params.cpp holds
# the two equal).
NOT_DRAWN = {
    "npn13G2": {"le": "0.9u", "we": "0.07u", "Ny": "1", "m": "1", "dtemp": "0", "selft": "1", "sw_nqs": "0"},
    "rppd": {"m": "1", "ps": "0.18u", "trise": "0", "sw_et": "0", "mm_ok": "1"},
    "rsil": {"m": "1", "ps": "0.18u", "trise": "0", "sw_et": "0", "mm_ok": "1"},
    "cap_cmim": {"m": "1", "mm_ok": "0"},
}
PCELL_NAME = {"npn13G2": "npn13G2", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}


def fail(message):
    sys.stderr.write("export_pcells: " + message + "\n")
    sys.exit(1)


def variant_name(device, params):
    return device + "".join("_%s=%s" % (k, params[k]) for k in sorted(params))


def cell_name(variant):
    return variant.replace("=", "").replace(".", "p")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    """A SPICE number as bexlay's netlist reader takes it (0.9u, 900n, 9e-7); None if it is none."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?", text, re.I)
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def same_value(a, b):
    return a is not None and b is not None and abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def variants_from_netlist(path):
    found = []
    try:
        text = open(path).read()
    except OSError as error:
        fail("cannot read %s: %s" % (path, error))
    try:
        found_statements = statements(text)
    except ValueError as error:
        fail("%s: %s" % (path, error))
    for words in found_statements:
        if not words or not words[0][0][0] in "XxQqRrCc":
            continue
        name, number = words[0]
        device = next((w for w, _ in words[1:] if w in PCELL_DEVICES), None)
        if device is None:
            continue
        # Keys in the kit's spelling whatever case the netlist wrote (W= is w=),
        # as bexlay's netlist reader does, so that both name the same file.
        spelling = {k.lower(): k for k in DRAWN[device] + tuple(NOT_DRAWN[device])}
        params, lines = {}, {}
        for w, n in words:
            if "=" in w:
                k, v = w.split("=", 1)
                k = spelling.get(k.lower(), k)
                params[k], lines[k] = v, n
        missing = [k for k in DRAWN[device] if k not in params]
        if missing:
            fail("%s: %s line %d lacks %s" % (path, device, number, ", ".join(missing)))
        # A parameter that is not drawn passes at its default only (at its own line).
        for k, v in params.items():
            if k in DRAWN[device]:
                continue
            if k not in NOT_DRAWN[device]:
                fail("%s:%d: %s: %s has no parameter %s" % (path, lines[k], name, device, k))
            if not same_value(spice_value(v), spice_value(NOT_DRAWN[device][k])):
                fail("%s:%d: %s: %s %s=%s is not drawn (only %s=%s); bexlay synth gives the reason"
                     % (path, lines[k], name, device, k, v, k, NOT_DRAWN[device][k]))
        found.append((device, {k: params[k] for k in DRAWN[device]}))
    return found


def variants_from_text(text):
    found = []
    for item in text.split():
        device, _, rest = item.partition(":")
        if device not in PCELL_DEVICES:
            fail("unknown PCell device %r" % device)
        params = dict(p.split("=", 1) for p in rest.split(",") if p)
        found.append((device, params))
    return found


def export(device, params, out_dir):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if lib is None:
        fail("PCell library SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")
    decl = lib.layout().pcell_declaration(PCELL_NAME[device])
    if decl is None:
        fail("SG13_dev has no PCell %s" % PCELL_NAME[device])
    values = {k: (v if k != "Nx" else int(v)) for k, v in params.items()}
    name = variant_name(device, params)
    top = layout.create_cell(cell_name(name))
    pcell = layout.create_cell(PCELL_NAME[device], "SG13_dev", values)
    if pcell is None:
        fail("PCell %s refused %r" % (device, params))
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    path = os.path.join(out_dir, name + ".gds")
    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    layout.write(path, opts)
    print("export_pcells: wrote %s" % path)


def main():
    out_dir = globals().get("out") or "build/pcells"
    os.makedirs(out_dir, exist_ok=True)
    variants = []
    if globals().get("netlists"):
        for path in netlists.split():
            variants += variants_from_netlist(path)
    if globals().get("variants"):
        variants += variants_from_text(globals()["variants"])
    seen = set()
    for device, params in variants:
        key = variant_name(device, params)
        if key not in seen:
            seen.add(key)
            export(device, params, out_dir)


main()
