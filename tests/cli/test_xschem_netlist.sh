#!/usr/bin/env bash
# scripts/xschem_netlist.sh: the port check against each cell's own list.
#   - the project's cells bias, ringend (seven ports), selbuf (nine),
#     cmux2_x1 (thirteen), trid_x1 (twelve) and busload (ten) netlist with
#     the ports of their cells/CELL.sp, in that order; the device cards of
#     cmux2_x1's, selbuf's, trid_x1's and busload's schematic netlists equal
#     those of cells/CELL.sp (names, nets, model, sizes after SI units are
#     read, m=1 dropped), and a copy with one size changed does not (an
#     npn13G2's Nx=2; busload, which has no npn13G2, RSH's l)
#   - a test cell (tests/cases/xschem_netlist/tcell.sch, ports A B Y) in a
#     tree laid out as the project's, against cells/tcell.sp:
#       passes: the same ports; ports split over a + line; ports followed by
#       parameters or params:; BEXLAY_PORTS="A B Y" with no cells/tcell.sp;
#       BEXLAY_PORTS= (check skipped)
#       fails with a message: another order; a port missing; a port more;
#       a port in other case (names compare exactly); no cells/tcell.sp;
#       no .subckt tcell in it; .subckt tcell with no ports; a wrong
#       BEXLAY_PORTS
# Needs xschem and the kit (PDK_ROOT, default /opt/pdk).
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/xschem_netlist
SCRIPT=$ROOT/scripts/xschem_netlist.sh
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
finish() { echo "$passed passed, $failed failed"; [[ $failed -eq 0 ]]; exit $?; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_xschem_netlist.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT
command -v xschem >/dev/null || { fail setup "no xschem on PATH"; finish; }

# ports FILE CELL: the words after ".subckt CELL" in FILE
ports() { sed -n "s/^\.subckt $2 //p" "$1"; }

# The project's cells, in the project's tree.
want7="VCC VEE BIAS S0 S0_N S1 S1_N"
want13="VCC VEE BIAS S0 S0_N S1 S1_N A A_N B B_N Y Y_N"
want9="VCC VEE BIAS S0 S0_N S1 S1_N A A_N"
want12="VCC VEE BIAS S0 S0_N S1 S1_N A A_N Y Y_N YSH"
want10="VCC VEE BIAS S0 S0_N S1 S1_N Y Y_N YSH"
for spec in "bias:$want7" "ringend:$want7" "selbuf:$want9" "cmux2_x1:$want13" "trid_x1:$want12" "busload:$want10"; do
  cell=${spec%%:*}; want=${spec#*:}
  if ! (unset BEXLAY_PORTS; bash "$SCRIPT" "$cell" "$TMP/project") >"$TMP/out.txt" 2>&1; then
    fail "$cell netlists" "$(tail -c 300 "$TMP/out.txt")"
  elif [[ $(ports "$TMP/project/$cell.spice" "$cell") != "$want" ]]; then
    fail "$cell netlists" "ports '$(ports "$TMP/project/$cell.spice" "$cell")', want '$want'"
  else
    pass "$cell netlists with the ports of cells/$cell.sp"
  fi
done

# cards FILE CELL: the device cards of .subckt CELL, one per line, sizes as numbers, m=1 dropped, sorted
cards() {
  python3 - "$1" "$2" <<'EOF'
import re, sys
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not m:
        sys.exit(f"not a number: {text}")
    return float(m[1]) * SI.get(m[2], 1.0)
inside, out = False, []
for line in open(sys.argv[1]):
    words = line.split()
    if not words or words[0].startswith("*"):
        continue
    if words[0].lower() == ".subckt" and words[1].lower() == sys.argv[2].lower():
        inside = True
    elif words[0].lower() == ".ends":
        inside = False
    elif inside:
        nodes = [w for w in words if "=" not in w]
        params = {}
        for w in words:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = number(v)
        if params.get("m") == 1.0:
            del params["m"]
        out.append(" ".join(nodes) + " " + " ".join(f"{k}={v:.6g}" for k, v in sorted(params.items())))
if not out:
    sys.exit("no device cards")
print("\n".join(sorted(out)))
EOF
}
# same_cards CELL N DEV [FROM TO]: CELL's schematic netlist has the device
# cards of cells/CELL.sp (N of them); a copy with FROM changed to TO in DEV's
# card (default Nx=1 to Nx=2) differs.
same_cards() {
  local cell=$1 n=$2 q=$3 from=${4:-Nx=1} to=${5:-Nx=2}
  [[ -f $TMP/project/$cell.spice ]] || { fail "$cell devices equal cells/$cell.sp" "no schematic netlist"; return; }
  if ! cards "$TMP/project/$cell.spice" "$cell" >"$TMP/sch.txt" 2>&1 || ! cards "$ROOT/cells/$cell.sp" "$cell" >"$TMP/sp.txt" 2>&1; then
    fail "$cell devices equal cells/$cell.sp" "$(cat "$TMP/sch.txt" "$TMP/sp.txt" | tail -c 300)"
  elif [[ $(wc -l <"$TMP/sp.txt") -ne $n ]]; then
    fail "$cell devices equal cells/$cell.sp" "$(wc -l <"$TMP/sp.txt") device cards in cells/$cell.sp, want $n"
  elif ! diff "$TMP/sch.txt" "$TMP/sp.txt" >"$TMP/diff.txt"; then
    fail "$cell devices equal cells/$cell.sp" "$(head -c 400 "$TMP/diff.txt")"
  else
    pass "$cell devices equal cells/$cell.sp ($n cards)"
  fi
  sed "s/^\($q .*\)$from/\1$to/" "$TMP/project/$cell.spice" >"$TMP/nx2.spice"
  if cmp -s "$TMP/nx2.spice" "$TMP/project/$cell.spice"; then
    fail "a copy of $cell with $q at $to differs" "no $from in $q's card to change"
  elif cards "$TMP/nx2.spice" "$cell" >"$TMP/nx2.txt" 2>&1 && ! diff -q "$TMP/nx2.txt" "$TMP/sp.txt" >/dev/null; then
    pass "a copy of $cell with $q at $to differs from cells/$cell.sp"
  else
    fail "a copy of $cell with $q at $to differs" "the comparison saw no difference"
  fi
}
same_cards cmux2_x1 12 XQ3
same_cards selbuf 11 XQ3
same_cards trid_x1 5 XQ3
same_cards busload 3 XRSH l=1.025e-6 l=1.365e-6

# A tree laid out as the project's, holding tcell.
#   tree NETLIST-TEXT: cells/tcell.sp holds NETLIST-TEXT ("" leaves it out)
tree() {
  rm -rf "$TMP/w" && mkdir -p "$TMP/w/scripts" "$TMP/w/xschem" "$TMP/w/cells"
  cp "$SCRIPT" "$TMP/w/scripts/"
  cp "$CASES/tcell.sch" "$CASES/tcell.sym" "$TMP/w/xschem/"
  [[ -n $1 ]] && printf '%b' "$1" >"$TMP/w/cells/tcell.sp"
  return 0
}
run() { (cd "$TMP/w" && bash scripts/xschem_netlist.sh tcell out) >"$TMP/out.txt" 2>&1; }
expect_pass() {  # NAME
  if ! run; then fail "$1" "$(tail -c 300 "$TMP/out.txt")"
  elif [[ $(ports "$TMP/w/out/tcell.spice" tcell) != "A B Y" ]]; then fail "$1" "ports '$(ports "$TMP/w/out/tcell.spice" tcell)'"
  else pass "$1"; fi
}
expect_fail() {  # NAME FRAGMENT
  if run; then fail "$1" "exit status 0"
  elif ! grep -qF -- "$2" "$TMP/out.txt"; then fail "$1" "message lacks '$2': $(tail -c 300 "$TMP/out.txt")"
  else pass "$1"; fi
}

unset BEXLAY_PORTS
tree '.subckt tcell A B Y\nXR1 A Y B rppd w=0.5u l=1u b=0\n.ends tcell\n'; expect_pass "same ports as cells/tcell.sp"
tree '* header\n.SUBCKT tcell A\n+ B\n+ Y\n.ends\n'; expect_pass "ports split over + lines"
tree '.subckt tcell A B Y w=1u\n.ends\n'; expect_pass "ports followed by a parameter"
tree '.subckt tcell A B Y params: w=1u\n.ends\n'; expect_pass "ports followed by params:"
tree '.subckt other Q R\n.ends\n.subckt tcell A B Y\n.ends\n'; expect_pass "another subcircuit first"
tree '.subckt tcell A Y B\n.ends\n'; expect_fail "ports in another order fail" "ports 'A B Y', expected 'A Y B' (the .subckt line of cells/tcell.sp)"
tree '.subckt tcell A B\n.ends\n'; expect_fail "a port missing fails" "expected 'A B'"
tree '.subckt tcell A B Y Z\n.ends\n'; expect_fail "a port more fails" "expected 'A B Y Z'"
tree '.subckt tcell a B Y\n.ends\n'; expect_fail "a port in other case fails" "expected 'a B Y'"
tree ''; expect_fail "no cells/tcell.sp fails" "no synthesis netlist"
tree '.subckt other A B Y\n.ends\n'; expect_fail "no .subckt tcell fails" "has no .subckt tcell"
tree '.subckt tcell\n.ends\n'; expect_fail ".subckt tcell with no ports fails" "has no ports"
tree ''; export BEXLAY_PORTS="A B Y"; expect_pass "BEXLAY_PORTS given, no cells/tcell.sp"
tree '.subckt tcell A B Y\n.ends\n'; export BEXLAY_PORTS="A B"; expect_fail "a wrong BEXLAY_PORTS fails" "expected 'A B' (BEXLAY_PORTS)"
tree ''; export BEXLAY_PORTS=; expect_pass "BEXLAY_PORTS empty skips the check"
unset BEXLAY_PORTS

finish
