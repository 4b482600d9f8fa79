#!/usr/bin/env bash
# Netlist one xschem cell as a .subckt (the LVS reference and the
# schematic netlist that signoff reads with --schematic).
#
#   scripts/xschem_netlist.sh CELL OUTDIR
#
# Reads xschem/CELL.sch, writes OUTDIR/CELL.spice. Runs xschem in batch:
#   -n netlist, -s SPICE, -q quit, -x no X, -o OUTDIR, -N file name;
#   top_is_subckt 1 wraps the top level in .subckt CELL ... .ends, with the
#   ports in the order of the pin instances in CELL.sch.
# Fails if xschem fails, if the netlist is missing or empty, if it has no
# ".subckt CELL" or ".ends", if a symbol was not found, or if the ports differ from $BEXLAY_PORTS
# (default: the strip cells' VCC VEE BIAS S0 S0_N S1 S1_N; set
# BEXLAY_PORTS= to skip that check, e.g. for a block with its own pins).
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2
root=$(cd "$(dirname "$0")/.." && pwd)
sch=$root/xschem/$cell.sch
: "${PDK_ROOT:=/opt/pdk}"
# The kit is always ihp-sg13g2: a PDK left over from another kit (e.g.
# sky130A) makes the kit's xschemrc source missing files and lose its symbols.
PDK=ihp-sg13g2
export PDK_ROOT PDK
rc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
ports=${BEXLAY_PORTS-VCC VEE BIAS S0 S0_N S1 S1_N}

[ -f "$sch" ] || { echo "xschem_netlist: no schematic $sch" >&2; exit 1; }
[ -f "$rc" ] || { echo "xschem_netlist: no xschemrc $rc" >&2; exit 1; }

# xschem wants a writable ~/.xschem; with an empty or missing HOME some
# batch runs exit 1 and write no netlist.
if [ -z "${HOME:-}" ] || ! mkdir -p "$HOME/.xschem" 2>/dev/null; then
    HOME=$(mktemp -d)
    export HOME
    mkdir -p "$HOME/.xschem"
fi

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
net=$outdir/$cell.spice
rm -f "$net"

# Run from the repository root so that relative paths in the .sch resolve.
log=$outdir/$cell.xschem.log
if ! (cd "$root" && xschem -n -s -q -x --rcfile "$rc" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$outdir" -N "$cell.spice" "xschem/$cell.sch") >"$log" 2>&1; then
    echo "xschem_netlist: xschem failed on $cell (log: $log)" >&2
    tail -20 "$log" >&2
    exit 1
fi

if [ ! -s "$net" ]; then
    echo "xschem_netlist: netlist $net missing or empty (log: $log)" >&2
    exit 1
fi
subckt=$(grep -i -m1 "^\.subckt[[:space:]]\+$cell\([[:space:]]\|\$\)" "$net" || true)
if [ -z "$subckt" ]; then
    echo "xschem_netlist: $net has no .subckt $cell" >&2
    exit 1
fi
if grep -q 'IS MISSING' "$net"; then
    echo "xschem_netlist: $net has devices whose symbols were not found:" >&2
    grep 'IS MISSING' "$net" >&2
    exit 1
fi
if ! grep -qi '^\.ends' "$net"; then
    echo "xschem_netlist: $net has no .ends" >&2
    exit 1
fi
if [ -n "$ports" ]; then
    got=$(echo "$subckt" | awk '{for (i = 3; i <= NF; i++) printf "%s%s", $i, (i < NF ? " " : "")}')
    if [ "$got" != "$ports" ]; then
        echo "xschem_netlist: $cell ports '$got', expected '$ports'" >&2
        exit 1
    fi
fi
echo "$net"
