#!/usr/bin/env bash
# scripts/function_lib.py on a hand-written cell (tests/cases/function_lib):
#   - area from the LEF's SIZE: 1.92 x 15.12 = 29.0304 um2
#   - pin capacitance, the sum of every capacitor on the net: A = 1 fF + 2 fF
#     = 0.003 pF, B = 2 fF = 0.002 pF; no capacitance on the output Y
#   - a missing extraction, a garbled capacitor line and a pin missing from
#     the extraction each fail with a message and write no Liberty
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/function_lib
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_function_lib.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# A work folder laid out as the project's: cells/, build/lef/, build/extracted/.
setup() {
  rm -rf "$TMP/w" && mkdir -p "$TMP/w/cells" "$TMP/w/build/lef" "$TMP/w/build/extracted"
  cp "$CASES/cell.sp" "$TMP/w/cells/tcell.sp"
  cp "$CASES/cell.lef" "$TMP/w/build/lef/tcell.lef"
  cp "$CASES/cell.spice" "$TMP/w/build/extracted/tcell.spice"
}
run() { (cd "$TMP/w" && python3 "$ROOT/scripts/function_lib.py" --config "$CASES/config.toml" --out-dir out >"$TMP/out.txt" 2>&1); }
value() { sed -n "/pin ($1)/,/}/p" "$TMP/w/out/bexlay_tt.lib" | sed -n 's/.*capacitance : \([0-9.]*\);/\1/p'; }

setup
if ! run; then
  fail "good cell" "$(head -c 300 "$TMP/out.txt")"
else
  lib=$TMP/w/out/bexlay_tt.lib
  grep -q "area : 29.0304;" "$lib" && pass "area from SIZE" || fail "area from SIZE" "$(grep area "$lib")"
  [[ $(value A) == 0.003000 ]] && pass "capacitance of A (two capacitors)" || fail "capacitance of A" "got '$(value A)'"
  [[ $(value B) == 0.002000 ]] && pass "capacitance of B" || fail "capacitance of B" "got '$(value B)'"
  [[ -z $(value Y) ]] && pass "no capacitance on the output Y" || fail "output Y" "got '$(value Y)'"
  grep -q "nom_voltage : 1.6;" "$lib" && pass "corner supply" || fail "corner supply" "no nom_voltage 1.6"
fi

expect_fail() {  # NAME FRAGMENT
  if run; then
    fail "$1" "exit status 0"
  elif ! grep -qF -- "$2" "$TMP/out.txt"; then
    fail "$1" "message lacks '$2': $(head -c 300 "$TMP/out.txt")"
  elif [[ -e $TMP/w/out/bexlay_tt.lib ]]; then
    fail "$1" "a Liberty was written"
  else
    pass "$1"
  fi
}
setup; rm "$TMP/w/build/extracted/tcell.spice"
expect_fail "missing extraction" "cannot read"
setup; echo "Cw9 A" >>"$TMP/w/build/extracted/tcell.spice"
expect_fail "garbled capacitor line" "capacitor line not understood"
setup; echo "Cw9 A VEE 1f" >>"$TMP/w/build/extracted/tcell.spice"
expect_fail "capacitor value with a SPICE suffix" "capacitor line not understood"
setup; sed -i '/^Cw1/d' "$TMP/w/build/extracted/tcell.spice"
expect_fail "input pin with no capacitor" "no capacitance on pin B"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
