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
# ".subckt CELL" or ".ends", if a symbol was not found, or if its ports
# differ, in names or order, from the cell's port list. That list is the
# ports of ".subckt CELL" in cells/CELL.sp, the synthesis netlist (+ lines
# joined; the ports end at the first NAME=VALUE or params:), so each cell
# brings its own (the strip cells' seven, cmux2_x1's thirteen). A missing
# cells/CELL.sp, or one without ".subckt CELL" or without ports, fails.
# $BEXLAY_PORTS, when set, replaces that list (e.g. for a block with no
# cells/CELL.sp); set empty (BEXLAY_PORTS=) it skips the port check.
# Tests: tests/cli/test_xschem_netlist.sh.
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

[ -f "$sch" ] || { echo "xschem_netlist: no schematic $sch" >&2; exit 1; }

# The ports of .subckt CELL in cells/CELL.sp, one line, space-separated.
subckt_ports() {
    awk -v cell="$cell" '
        function flush(   n, w, i, out) {
            if (card == "") return
            n = split(card, w, /[ \t]+/)
            if (tolower(w[1]) == ".subckt" && n >= 2 && tolower(w[2]) == tolower(cell)) {
                out = ""
                for (i = 3; i <= n; i++) {
                    if (w[i] ~ /=/ || tolower(w[i]) == "params:") break
                    out = out (out == "" ? "" : " ") w[i]
                }
                print (out == "" ? "-" : out)
                found = 1
                exit
            }
            card = ""
        }
        { sub(/\r$/, "") }
        /^[ \t]*\+/ { if (card != "") { line = $0; sub(/^[ \t]*\+/, "", line); card = card " " line }; next }
        { flush(); line = $0; sub(/^[ \t]+/, "", line); card = (line ~ /^\*/ ? "" : line) }
        END { if (!found) flush() }
    ' "$1"
}
if [ -n "${BEXLAY_PORTS+set}" ]; then
    ports=$BEXLAY_PORTS
    from=BEXLAY_PORTS
else
    sp=$root/cells/$cell.sp
    from="the .subckt line of cells/$cell.sp"
    [ -f "$sp" ] || { echo "xschem_netlist: no synthesis netlist $sp to take the ports of $cell from (set BEXLAY_PORTS to give them)" >&2; exit 1; }
    ports=$(subckt_ports "$sp")
    [ -n "$ports" ] || { echo "xschem_netlist: $sp has no .subckt $cell" >&2; exit 1; }
    [ "$ports" != "-" ] || { echo "xschem_netlist: .subckt $cell in $sp has no ports" >&2; exit 1; }
fi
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
        echo "xschem_netlist: $cell ports '$got', expected '$ports' ($from)" >&2
        exit 1
    fi
fi
echo "$net"
