#!/usr/bin/env bash
# bexlay ring (the guard-ring check, docs/ring.md) from the command line:
#   - the built cells bias and ringend (build/gds, from make cells): no
#     npn13G2 and no TRANS, so PASS with "(0 HBTs)" and exit 0
#   - tests/cases/ring/garbled.gds (a text file, no GDSII stream) and a
#     copy of build/gds/bias.gds cut to half its bytes: exit 2, "cannot judge"
#   - a missing GDS, netlist or frame, a missing top cell, a missing option:
#     exit 2 with a message
#   - tests/cases/ring/bias_npn.sp (the bias netlist with one npn13G2 more)
#     against build/gds/bias.gds: FAIL on the count, exit 1
# The cases with a real npn13G2 PCell (exported by KLayout at test time,
# SREF'd twice with a drawn ring) are unit tests: tests/unit/test_ring.cpp,
# tag [klayout].
# Prints one line per case and a last line "N passed, M failed"; exits 1 if
# any case failed. A missing binary or built cell fails its cases; nothing is
# skipped.
#
# Usage: BEXLAY=/path/to/bexlay bash tests/cli/test_ring.sh   (from the repo root, after make cells)
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
BEXLAY=${BEXLAY:-$ROOT/build/cmake/bexlay}
FRAME=frames/tall.json
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_ring.XXXXXX") || { echo "cannot make a temporary directory"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
cd "$ROOT" || { echo "cannot cd to $ROOT"; echo "0 passed, 1 failed"; exit 1; }

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
excerpt() { head -c 400 "$1" | tr '\n' ' '; }

# ring NAME WANT_RC FRAGMENT_OUT FRAGMENT_ERR ARGS...: bexlay ring ARGS must
# exit WANT_RC, its stdout hold FRAGMENT_OUT and its stderr FRAGMENT_ERR
# (each "" for no demand).
ring() {
  local name=$1 want=$2 out_frag=$3 err_frag=$4 rc
  shift 4
  if [[ ! -x $BEXLAY ]]; then fail "$name" "no bexlay binary at $BEXLAY"; return; fi
  ("$BEXLAY" ring "$@" >"$TMP/out" 2>"$TMP/err" </dev/null; exit $?) 2>/dev/null
  rc=$?
  if [[ $rc -ne $want ]]; then fail "$name" "exit $rc, expected $want: $(excerpt "$TMP/out") $(excerpt "$TMP/err")"; return; fi
  if [[ -n $out_frag ]] && ! grep -qF -- "$out_frag" "$TMP/out"; then fail "$name" "stdout lacks '$out_frag': $(excerpt "$TMP/out")"; return; fi
  if [[ -n $err_frag ]] && ! grep -qF -- "$err_frag" "$TMP/err"; then fail "$name" "stderr lacks '$err_frag': $(excerpt "$TMP/err")"; return; fi
  pass "$name"
}

# ---------------------------------------------------------------- built cells
for cell in bias ringend; do
  gds=build/gds/$cell.gds
  if [[ ! -s $gds ]]; then fail "ring on the built $cell" "no $gds (run make cells first)"; continue; fi
  ring "ring on the built $cell passes with 0 HBTs" 0 \
    "ring: $cell PASS (0 HBTs): no npn13G2 in the netlist and no TRANS (26/0) in the GDS" "" \
    "$gds" --frame "$FRAME" --netlist "cells/$cell.sp"
  # The verdict is the last line and the only one.
  if [[ $(wc -l <"$TMP/out") -ne 1 ]]; then fail "ring on the built $cell prints one line" "$(excerpt "$TMP/out")"; else pass "ring on the built $cell prints one line"; fi
done

# ---------------------------------------------------------------- bad inputs
ring "a garbled GDS (tests/cases/ring/garbled.gds) cannot be judged" 2 "" "cannot judge: tests/cases/ring/garbled.gds: byte offset 0" \
  tests/cases/ring/garbled.gds --cell bias --frame "$FRAME" --netlist cells/bias.sp
if [[ -s build/gds/bias.gds ]]; then
  size=$(stat -c %s build/gds/bias.gds)
  head -c $((size / 2)) build/gds/bias.gds >"$TMP/bias.gds"
  ring "a truncated copy of the built bias cannot be judged" 2 "" "truncated" \
    "$TMP/bias.gds" --frame "$FRAME" --netlist cells/bias.sp
  : >"$TMP/empty.gds"
  ring "an empty GDS file cannot be judged" 2 "" "truncated" "$TMP/empty.gds" --cell bias --frame "$FRAME" --netlist cells/bias.sp
  ring "a missing top cell cannot be judged" 2 "" "no cell nocell (top cells:" \
    build/gds/bias.gds --cell nocell --frame "$FRAME" --netlist cells/bias.sp
  ring "a missing netlist cannot be judged" 2 "" "no such netlist file" \
    build/gds/bias.gds --frame "$FRAME" --netlist "$TMP/absent.sp"
  ring "a missing frame cannot be judged" 2 "" "absent.json" \
    build/gds/bias.gds --frame "$TMP/absent.json" --netlist cells/bias.sp
  ring "no --netlist: usage" 2 "" "usage: bexlay ring" build/gds/bias.gds --frame "$FRAME"
  ring "no --frame: usage" 2 "" "usage: bexlay ring" build/gds/bias.gds --netlist cells/bias.sp
  ring "a netlist with an npn13G2 and a GDS without TRANS fails" 1 \
    "ring: bias FAIL (the netlist has 1 npn13G2, the GDS 0 TRANS (26/0) piece(s))" "" \
    build/gds/bias.gds --frame "$FRAME" --netlist tests/cases/ring/bias_npn.sp
else
  fail "cases on build/gds/bias.gds" "no build/gds/bias.gds (run make cells first)"
fi
ring "a missing GDS cannot be judged" 2 "" "no such GDS file" "$TMP/absent.gds" --frame "$FRAME" --netlist cells/bias.sp

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
