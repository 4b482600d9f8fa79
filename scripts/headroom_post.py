#!/usr/bin/env python3
"""The post of signoff's bench headroom (benches/headroom.sp).

    python3 scripts/headroom_post.py [--dir DIR] [--config FILE] [--bench NAME]

Reads what one run of the bench's deck wrote in its run folder (DIR, default
$SIGNOFF_DIR, which signoff sets):

    headroom_list.txt  ngspice's expanded listing (`listing e`)
    headroom_op.raw    the operating point, every node (ASCII raw file)

How it finds the devices: the kit's npn13G2 (and npn13G2l, npn13G2v, and
their _5t forms) is a subcircuit around one VBIC device, `Qnpn13G2 c b e s1 t
npn13G2_NX_vbic`. In the expanded listing each instance is one card

    q.<path>.qnpn13g2 <c> <b> <e> <s1> <t> <path>:npn13g2_nx_vbic ...

whose first three nodes are the npn13G2's own c, b and e nodes, named as in
the raw file. A device is an HBT when its card's model is npn13g2[lv]_nx_vbic;
it is named by <path> (probe it as @q.<path>.qnpn13g2[ic]). Node 0 is 0 V.

Prints one line per device,

    npn13G2 <path>: vbc <V> V, vce <V> V (c <node> <V> V, b ..., e ...)

then the figures that signoff judges (volts):

    vbc_fwd_max = largest V(b) - V(c) of any npn13G2 (a negative value, all
                  reverse biased, is printed as it is)
    vce_max = largest V(c) - V(e) of any npn13G2

It also checks that the deck instantiates every cell of [library] cells in
the configuration (default signoff/bexlay.toml; the deck is that of the
[[bench]] named NAME, default headroom), so that a cell built later is not
left out of the bench.

Exits 1, with a line "headroom_post: error: ..." on stderr, when: no run
folder, a file missing, a garbled listing or raw file (no .end card, a line
that is no card, a raw file that is not one ASCII operating point, a count
that does not match, a value not written as ngspice writes it: %.15e), a
cell without an instance in the deck, no npn13G2 in the circuit, or a
device whose c, b or e node has no voltage in the raw file. A check that
finds no HBT has not run, so it never prints 0.
"""

import argparse
import os
import re
import sys
import tomllib

LISTING = "headroom_list.txt"
RAW = "headroom_op.raw"
HBT_MODEL = re.compile(r"(?:^|:)(npn13g2[lv]?)_nx_vbic$")
RAW_NUMBER = re.compile(r"[-+]?\d\.\d{6,}e[-+]\d{2,3}")
CARD = re.compile(r"^\s*(\d+)\s*:\s?(.*)$")
GROUND = {"0", "gnd"}


class Fail(Exception):
    """The figures cannot be made."""


def read(path, what):
    try:
        with open(path, encoding="utf-8", errors="strict") as stream:
            return stream.read()
    except FileNotFoundError:
        raise Fail(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Fail(f"cannot read {what} {path}: {error}") from None


def spice_cards(text):
    """The cards of a SPICE deck: continuation lines joined, comments and .control blocks dropped."""
    cards, in_control = [], False
    for line in text.split("\n")[1:]:  # the first line is the title
        line = re.split(r"\s[;$]|^\s*\*", line, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif line.lstrip().startswith("+") and cards:
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    return cards


def instanced_subcircuits(deck_text):
    """Names (lower case) of the subcircuits that X cards of the deck's top level instantiate."""
    names, depth = set(), 0
    for card in spice_cards(deck_text):
        word = card.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            bare = re.sub(r"\{[^}]*\}|'[^']*'", "0", card)
            bare = re.sub(r"\s*=\s*", "=", bare)
            words = [w for w in bare.split()[1:] if "=" not in w and w.lower() != "params:"]
            if words:
                names.add(words[-1].lower())
    return names


def check_cells(config_path, bench_name):
    """Fail unless the bench's deck instantiates every cell of [library] cells."""
    try:
        with open(config_path, "rb") as stream:
            config = tomllib.load(stream)
    except FileNotFoundError:
        raise Fail(f"no configuration {config_path}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Fail(f"cannot read configuration {config_path}: {error}") from None
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise Fail(f"{config_path} has no [library] cells list")
    decks = [bench.get("deck") for bench in config.get("bench", []) if bench.get("name") == bench_name]
    if len(decks) != 1 or not isinstance(decks[0], str):
        raise Fail(f"{config_path} has no single [[bench]] named {bench_name} with a deck")
    used = instanced_subcircuits(read(decks[0], "deck"))
    missing = [cell for cell in cells if cell.lower() not in used]
    if missing:
        raise Fail(f"cell {', '.join(missing)} of [library] cells in {config_path} has no instance in {decks[0]}")


def hbt_devices(text, path):
    """[(path, model, c, b, e)] of every npn13G2 in an expanded ngspice listing."""
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines:
        raise Fail(f"{path} is empty")
    cards = []
    for number, line in enumerate(lines[1:], 2):  # the first line is the title
        match = CARD.match(line)
        if not match:
            raise Fail(f"{path}: line {number} is not a listing card: {line.strip()[:80]}")
        cards.append(match[2].strip())
    if not cards or cards[-1].lower() != ".end":
        raise Fail(f"{path} does not end with the .end card: cut short")
    found, seen = [], set()
    for card in cards:
        words = card.lower().split()
        if not words or not words[0].startswith("q"):
            continue
        models = [m for m in (HBT_MODEL.search(word) for word in words[4:7]) if m]
        if not models:
            continue
        if len(words) < 5:
            raise Fail(f"{path}: an npn13G2 card with too few nodes: {card[:80]}")
        name = re.sub(r"^q\.", "", words[0])
        name = re.sub(r"\.qnpn13g2[lv]?$", "", name)
        if name in seen:
            raise Fail(f"{path}: the device {name} stands twice")
        seen.add(name)
        found.append((name, models[0][1], words[1], words[2], words[3]))
    return found


def node_voltages(text, path):
    """{node (lower case): volts} of an ASCII ngspice raw file holding one operating point."""
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise Fail(f"{path} is not an ASCII raw file (no 'Values:' line)")
    fields = {}
    lines = head.split("\n")
    try:
        at = lines.index("Variables:")
    except ValueError:
        raise Fail(f"{path} has no 'Variables:' line") from None
    for line in lines[:at]:
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if "Operating Point" not in fields.get("Plotname", ""):
        raise Fail(f"{path} holds no operating point (Plotname: {fields.get('Plotname', 'none')})")
    if fields.get("Flags") != "real":
        raise Fail(f"{path}: Flags '{fields.get('Flags')}', not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise Fail(f"{path}: no readable 'No. Variables' or 'No. Points'") from None
    if points != 1 or count < 1:
        raise Fail(f"{path}: {count} variables, {points} points; one operating point expected")
    variables = [line.split() for line in lines[at + 1:] if line.strip()]
    if len(variables) != count:
        raise Fail(f"{path}: {len(variables)} variable lines where 'No. Variables' says {count}")
    if not body.endswith("\n"):
        raise Fail(f"{path} does not end with a line end: cut short")
    words = body.split()
    if len(words) != count + 1 or words[0] != "0":
        raise Fail(f"{path}: {max(len(words) - 1, 0)} values where {count} are expected")
    volts = {}
    for index, (variable, word) in enumerate(zip(variables, words[1:])):
        if len(variable) != 3 or variable[0] != str(index):
            raise Fail(f"{path}: garbled variable line {' '.join(variable)[:80]}")
        if not RAW_NUMBER.fullmatch(word):  # ngspice writes %.15e; a cut one loses digits
            raise Fail(f"{path}: the value of {variable[1]} is '{word[:40]}', not a number as ngspice writes it")
        value = float(word)
        name, kind = variable[1].lower(), variable[2].lower()
        if kind == "voltage":
            match = re.fullmatch(r"v\((.*)\)", name)
            volts[match[1] if match else name] = value
    return volts


def voltage(volts, node, device, terminal, path):
    if node in GROUND:
        return 0.0
    if node not in volts:
        raise Fail(f"npn13G2 {device}: its {terminal} node {node} has no voltage in {path}")
    return volts[node]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--config", default="signoff/bexlay.toml", help="signoff configuration (default signoff/bexlay.toml)")
    parser.add_argument("--bench", default="headroom", help="the [[bench]] whose deck is checked for the cells (default headroom)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise Fail("no run folder: give --dir or set SIGNOFF_DIR")
        if not os.path.isdir(args.dir):
            raise Fail(f"no run folder {args.dir}")
        check_cells(args.config, args.bench)
        listing_path, raw_path = os.path.join(args.dir, LISTING), os.path.join(args.dir, RAW)
        devices = hbt_devices(read(listing_path, "listing"), listing_path)
        volts = node_voltages(read(raw_path, "raw file"), raw_path)
        if not devices:
            raise Fail(f"no npn13G2 in the circuit ({LISTING} lists none): no cell of the deck has an HBT, so nothing is measured")
        rows = []
        for name, model, c, b, e in sorted(devices):
            vc, vb, ve = (voltage(volts, node, name, terminal, raw_path) for node, terminal in ((c, "collector"), (b, "base"), (e, "emitter")))
            rows.append((name, model, vb - vc, vc - ve, (c, vc), (b, vb), (e, ve)))
    except Fail as error:
        print(f"headroom_post: error: {error}", file=sys.stderr)
        return 1
    for name, model, vbc, vce, *nodes in rows:
        kit_name = model.replace("npn13g2", "npn13G2")
        where = ", ".join(f"{t} {node} {v:.6f} V" for t, (node, v) in zip("cbe", nodes))
        print(f"{kit_name} {name}: vbc {vbc:.6f} V, vce {vce:.6f} V ({where})")
    worst_vbc = max(rows, key=lambda row: row[2])
    worst_vce = max(rows, key=lambda row: row[3])
    print(f"largest vbc at {worst_vbc[0]}, largest vce at {worst_vce[0]}, of {len(rows)} npn13G2")
    print(f"vbc_fwd_max = {worst_vbc[2]:.6f}")
    print(f"vce_max = {worst_vce[3]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
