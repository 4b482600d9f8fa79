#!/usr/bin/env bash
# scripts/hand_vbe.py, the hand calculation of npn13G2's VBE, on copies of
# the kit's cornerHBT.lib and sg13g2_hbt_mod.lib:
#   - the simulated VBE (benches/headroom_vbe_typ.sp run by ngspice here,
#     row hbt_typ 27 C 300 uA) and the hand VBE differ by at most 5 mV;
#     --sim passes 4.9 mV from the hand figure on either side and fails
#     5.1 mV from it on either side
#   - IS twice and half the kit's value moves the hand VBE by 17..19 mV
#     (NF VT ln 2 = 18.3 mV), and --sim with the simulated VBE fails: the
#     5 mV band catches a factor-of-2 error in IS
#   - each of these fails with a message: an IS value that is no number, an
#     IS value with its closing quote missing, a model file that is no SPICE
#     text, a missing parameter (ikf, rth), a parameter given twice with two
#     values, no selft in the subckt, a corner multiplier that is no number,
#     a corner section the file lacks, a missing cornerHBT.lib, a missing
#     model folder
#   - --table: one row inside passes; a row inside and a row outside fail in
#     either order; a line with a field missing, a VBE that is no number, an
#     empty table and a missing table file fail
# Needs the kit ($PDK_ROOT, default /opt/pdk) and ngspice. Prints one line
# per case and a last line "N passed, M failed"; exits 1 if any case failed.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
MODELS=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
SPICEINIT=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
HAND=$ROOT/scripts/hand_vbe.py
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_hand_vbe.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
excerpt() { head -c 400 "$TMP/out.txt" | tr '\n' ' '; }

# Fresh copies of the kit's two files in $TMP/m.
setup() {
  rm -rf "$TMP/m"; mkdir -p "$TMP/m"
  cp "$MODELS/cornerHBT.lib" "$MODELS/sg13g2_hbt_mod.lib" "$TMP/m/" 2>/dev/null || :
}
run() { python3 "$HAND" --models "$TMP/m" "$@" >"$TMP/out.txt" 2>&1; }
vbe_of() { awk '$1 == "VBE" && $2 == "=" { print $3 }' "$TMP/out.txt"; }
expect_fail() {  # NAME FRAGMENT ARGS...
  local name=$1 fragment=$2; shift 2
  if run "$@"; then
    fail "$name" "exit status 0: $(excerpt)"
  elif ! grep -qF -- "$fragment" "$TMP/out.txt"; then
    fail "$name" "message lacks '$fragment': $(excerpt)"
  else
    pass "$name"
  fi
}
# first_sub FILE FROM TO: replace the first match only (the npn13G2 subckt
# comes first in sg13g2_hbt_mod.lib; npn13G2_5t repeats the model card).
first_sub() { sed -i "0,/$2/s//$3/" "$1"; }

# The simulated VBE, hbt_typ, 27 C, 300 uA.
sim=""
if [[ ! -f $MODELS/sg13g2_hbt_mod.lib || ! -f $SPICEINIT ]]; then
  fail "kit" "no kit models or .spiceinit under $PDK_ROOT/ihp-sg13g2"
elif ! command -v ngspice >/dev/null 2>&1; then
  fail "ngspice" "not found"
else
  mkdir -p "$TMP/run" && cp "$SPICEINIT" "$TMP/run/.spiceinit"
  if (cd "$TMP/run" && PDK=ihp-sg13g2 ngspice -b "$ROOT/benches/headroom_vbe_typ.sp") >"$TMP/sim.txt" 2>&1; then
    sim=$(awk '$1 == "vbe" && $2 == "hbt_typ" && $3 == "27" && $4 == "300" { print $6 }' "$TMP/sim.txt")
    [[ $sim =~ ^0\.[0-9]+$ ]] || { fail "simulated VBE" "no hbt_typ 27 300 row: $(head -c 300 "$TMP/sim.txt")"; sim=""; }
  else
    fail "simulated VBE" "ngspice failed: $(tail -c 300 "$TMP/sim.txt")"
  fi
fi

hand=""
setup
if run; then
  hand=$(vbe_of)
  [[ $hand =~ ^0\.[0-9]+$ ]] || { fail "hand VBE" "no 'VBE = ' line: $(excerpt)"; hand=""; }
  if grep -q "^terms of VBE" "$TMP/out.txt" && grep -q "emitter resistance" "$TMP/out.txt" \
     && grep -q "high injection (IKF)" "$TMP/out.txt" && grep -q "dT = RTH \* P" "$TMP/out.txt"; then
    pass "hand VBE prints its terms"
  else
    fail "hand VBE prints its terms" "$(excerpt)"
  fi
else
  fail "hand VBE on the kit's files" "$(excerpt)"
fi

if [[ -n $sim && -n $hand ]]; then
  setup
  if run --sim "$sim"; then pass "hand $hand V within 5 mV of simulated $sim V"
  else fail "hand within 5 mV of simulated" "$(excerpt)"; fi
fi

if [[ -n $hand ]]; then
  at() { awk -v h="$hand" -v d="$1" 'BEGIN { printf "%.6f", h + d / 1000 }'; }
  setup; if run --sim "$(at 4.9)"; then pass "sim 4.9 mV above the hand figure: inside"; else fail "sim +4.9 mV" "$(excerpt)"; fi
  setup; if run --sim "$(at -4.9)"; then pass "sim 4.9 mV below the hand figure: inside"; else fail "sim -4.9 mV" "$(excerpt)"; fi
  setup; expect_fail "sim 5.1 mV above the hand figure: outside" "outside the band" --sim "$(at 5.1)"
  setup; expect_fail "sim 5.1 mV below the hand figure: outside" "outside the band" --sim "$(at -5.1)"

  for f in 2 0.5; do
    setup
    new=$(awk -v f="$f" 'BEGIN { printf "%.5gE-17", 4.81 * f }')
    first_sub "$TMP/m/sg13g2_hbt_mod.lib" "+ is = '4.81E-17" "+ is = '$new"
    if run; then
      moved=$(awk -v a="$(vbe_of)" -v b="$hand" 'BEGIN { d = (a - b) * 1000; print (d < 0 ? -d : d) }')
      if awk -v m="$moved" 'BEGIN { exit !(m >= 17 && m <= 19) }'; then
        pass "IS x $f moves the hand VBE by $moved mV"
      else
        fail "IS x $f" "moved the hand VBE by $moved mV, not 17..19"
      fi
    else
      fail "IS x $f" "$(excerpt)"
    fi
    if [[ -n $sim ]]; then
      setup; first_sub "$TMP/m/sg13g2_hbt_mod.lib" "+ is = '4.81E-17" "+ is = '$new"
      expect_fail "IS x $f against the simulated VBE: outside the band" "outside the band" --sim "$sim"
    fi
  done
fi

# --table: one process for many rows; any row outside fails, in either order.
if [[ -n $hand ]]; then
  in_row="hbt_typ 27 300e-6 $(at 4.9)"
  out_row="hbt_typ 27 300e-6 $(at 5.1)"
  setup; printf '%s\n' "$in_row" >"$TMP/t.txt"
  if run --table "$TMP/t.txt" && grep -q "^1 rows, 0 outside" "$TMP/out.txt"; then pass "table, one row inside"
  else fail "table, one row inside" "$(excerpt)"; fi
  setup; printf '%s\n%s\n' "$in_row" "$out_row" >"$TMP/t.txt"
  expect_fail "table, inside then outside" "2 rows, 1 outside" --table "$TMP/t.txt"
  setup; printf '%s\n%s\n' "$out_row" "$in_row" >"$TMP/t.txt"
  expect_fail "table, outside then inside" "2 rows, 1 outside" --table "$TMP/t.txt"
fi
setup; printf 'hbt_typ 27 300e-6\n' >"$TMP/t.txt"; expect_fail "table line with a field missing" "needs CORNER TEMP_C IC_A VBE_SIM_V" --table "$TMP/t.txt"
setup; printf 'hbt_typ 27 300e-6 0.8x26\n' >"$TMP/t.txt"; expect_fail "table VBE that is no number" "is no number or expression" --table "$TMP/t.txt"
setup; : >"$TMP/t.txt"; expect_fail "empty table" "no rows" --table "$TMP/t.txt"
setup; expect_fail "missing table" "cannot read" --table "$TMP/none.txt"

setup; first_sub "$TMP/m/sg13g2_hbt_mod.lib" "+ is = '4.81E-17" "+ is = '4.8x1E-17"
expect_fail "IS that is no number" "is no number or expression"
setup; first_sub "$TMP/m/sg13g2_hbt_mod.lib" "+ is = '4.81E-17\*(Nx\*0.25)\*vbic_is'" "+ is = '4.81E-17*(Nx*0.25)*vbic_is"
expect_fail "IS with its closing quote missing" "cannot read"
setup; head -c 3000 /bin/sh >"$TMP/m/sg13g2_hbt_mod.lib"
expect_fail "model file that is no SPICE text" "no .subckt npn13G2"
setup; sed -i '0,/^+ ikf = .*/{/^+ ikf = .*/d}' "$TMP/m/sg13g2_hbt_mod.lib"
expect_fail "missing parameter ikf" "no parameter ikf"
setup; sed -i '0,/^+ rth = .*/{/^+ rth = .*/d}' "$TMP/m/sg13g2_hbt_mod.lib"
expect_fail "missing parameter rth" "no parameter rth"
setup; sed -i '0,/^+ ikf = .*/s//&\n+ ikf = 0.001/' "$TMP/m/sg13g2_hbt_mod.lib"
expect_fail "ikf given twice with two values" "given twice with two values"
setup; sed -i '0,/^+selft=1/{/^+selft=1/d}' "$TMP/m/sg13g2_hbt_mod.lib"
expect_fail "no selft in the subckt" "has no selft"
setup; first_sub "$TMP/m/cornerHBT.lib" "vbic_is = 1.0" "vbic_is = 1.x0"
expect_fail "corner multiplier that is no number" "is no number or expression"
setup; expect_fail "corner section the file lacks" "no section .LIB hbt_nokit" --corner hbt_nokit
setup; rm -f "$TMP/m/cornerHBT.lib"; expect_fail "missing cornerHBT.lib" "cannot read"
setup; rm -rf "$TMP/m"; expect_fail "missing model folder" "no model folder"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
