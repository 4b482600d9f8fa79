#!/usr/bin/env bash
# scripts/hand_pincap.py, the hand calculation of ringend's S0 pin
# capacitance (docs/liberty.md), on the kit's Magic tech file, the committed
# lef/ringend.lef and hand-written Liberty cases (tests/cases/hand_pincap):
#   - the band on this kit is 144.97 .. 161.28 aF, as docs/liberty.md gives it
#   - 152 aF passes; 145 and 161 aF (just inside) pass; 144 and 162 aF (just
#     outside) fail, as do twice and half the figure; the same figure in ff
#     passes
#   - the nearest Metal3 neighbour is the one that counts, whichever order
#     the LEF lists them in (extra_track.lef: X 0.30 um above S0, between it
#     and S0_N, listed before and after)
#   - each of these fails with a message: a coefficient missing from the
#     nominal style, one that is no number, one given twice with two values,
#     no sidehalo, a variant the style lacks, a missing tech file; a LEF with
#     Metal2, without PIN S0, missing; a Liberty without pin S0, without cell
#     ringend, without a capacitance, with a garbled one, in nf, missing;
#     no --lib without --print-only
# Needs the kit ($PDK_ROOT, default /opt/pdk). Prints one line per case and a
# last line "N passed, M failed"; exits 1 if any case failed.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/hand_pincap
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT_TECH=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_hand_pincap.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# Fresh inputs in $TMP: tech.tech (the kit's), ringend.lef (the committed), s0.lib.
setup() {
  cp "$KIT_TECH" "$TMP/tech.tech" 2>/dev/null || : >"$TMP/tech.tech"
  cp "$ROOT/lef/ringend.lef" "$TMP/ringend.lef"
  cp "$CASES/s0.lib" "$TMP/s0.lib"
}
run() { python3 "$ROOT/scripts/hand_pincap.py" --tech "$TMP/tech.tech" --lef "$TMP/ringend.lef" "$@" >"$TMP/out.txt" 2>&1; }
excerpt() { head -c 400 "$TMP/out.txt" | tr '\n' ' '; }
expect_pass() {  # NAME ARGS...
  local name=$1; shift
  if run "$@"; then pass "$name"; else fail "$name" "$(excerpt)"; fi
}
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
with_value() { sed -i "/pin (S0)/,/}/s/capacitance : .*;/capacitance : $1;/" "$TMP/s0.lib"; }

if [[ ! -f $KIT_TECH ]]; then
  fail "kit's Magic tech file" "not found: $KIT_TECH"
fi

setup
if run --print-only && grep -qF "band 144.97 .. 161.28 aF" "$TMP/out.txt"; then
  pass "band on this kit 144.97 .. 161.28 aF"
else
  fail "band on this kit" "$(excerpt)"
fi
setup; expect_pass "152 aF inside" --lib "$TMP/s0.lib"
setup; with_value 0.000145; expect_pass "145 aF just inside the low end" --lib "$TMP/s0.lib"
setup; with_value 0.000161; expect_pass "161 aF just inside the high end" --lib "$TMP/s0.lib"
setup; with_value 0.000144; expect_fail "144 aF just below the band" "outside the band" --lib "$TMP/s0.lib"
setup; with_value 0.000162; expect_fail "162 aF just above the band" "outside the band" --lib "$TMP/s0.lib"
setup; with_value 0.000304; expect_fail "twice the figure, 304 aF" "outside the band" --lib "$TMP/s0.lib"
setup; with_value 0.000076; expect_fail "half the figure, 76 aF" "outside the band" --lib "$TMP/s0.lib"
setup; with_value 0.152; sed -i 's/(1, pf)/(1, ff)/' "$TMP/s0.lib"; expect_pass "the same figure in ff" --lib "$TMP/s0.lib"

# The nearest neighbour above counts, listed before or after S0_N: X lies
# between S0 and S0_N.
setup
awk -v f="$CASES/extra_track.lef" '/^  PIN S0$/ { while ((getline l < f) > 0) print l } { print }' "$ROOT/lef/ringend.lef" >"$TMP/ringend.lef"
if run --print-only && grep -q "S0-X sidewall" "$TMP/out.txt" && ! grep -q "S0-S0_N sidewall" "$TMP/out.txt"; then
  pass "nearest neighbour X listed before S0 and S0_N"
else
  fail "nearest neighbour X listed first" "$(excerpt)"
fi
awk -v f="$CASES/extra_track.lef" '/^  PIN VCC$/ { while ((getline l < f) > 0) print l } { print }' "$ROOT/lef/ringend.lef" >"$TMP/ringend.lef"
if run --print-only && grep -q "S0-X sidewall" "$TMP/out.txt" && ! grep -q "S0-S0_N sidewall" "$TMP/out.txt"; then
  pass "nearest neighbour X listed after S0_N"
else
  fail "nearest neighbour X listed last" "$(excerpt)"
fi

# The tech file: each needed coefficient in the nominal style.
setup; sed -i '0,/defaultoverlap *allm3 metal3 allm1 metal1/{/defaultoverlap *allm3 metal3 allm1 metal1/d}' "$TMP/tech.tech"
expect_fail "coefficient missing (defaultoverlap allm3 metal3 allm1 metal1)" "has no defaultoverlap allm3 metal3 allm1 metal1" --print-only
setup; sed -i '0,/defaultperimeter *allm3 metal3/{/defaultperimeter *allm3 metal3/d}' "$TMP/tech.tech"
expect_fail "coefficient missing (defaultperimeter allm3 metal3)" "has no defaultperimeter allm3 metal3" --print-only
setup; sed -i '0,/defaultsidewall *allm3 metal3 37.679/s//defaultsidewall    allm3 metal3 3x.679/' "$TMP/tech.tech"
expect_fail "coefficient that is no number" "'3x.679' is not a number" --print-only
setup; sed -i '0,/defaultareacap *allm3 metal3.*/s//&\n defaultareacap     allm3 metal3 12.5/' "$TMP/tech.tech"
expect_fail "coefficient given twice with two values" "given twice with two values" --print-only
setup; sed -i '/^ *sidehalo/d' "$TMP/tech.tech"
expect_fail "no sidehalo" "needs one sidehalo" --print-only
setup; expect_fail "variant the style lacks" "has no variant (nokit)" --print-only --variant nokit
setup; rm "$TMP/tech.tech"; expect_fail "missing tech file" "cannot read" --print-only

# The LEF.
setup; sed -i '0,/LAYER Metal1/s//LAYER Metal2/' "$TMP/ringend.lef"
expect_fail "LEF with Metal2" "Metal1 and Metal3 only" --print-only
setup; sed -i 's/^  PIN S0$/  PIN SX/; s/^  END S0$/  END SX/' "$TMP/ringend.lef"
expect_fail "LEF without PIN S0" "PIN S0 needs one Metal3 RECT" --print-only
setup; rm "$TMP/ringend.lef"; expect_fail "missing LEF" "cannot read" --print-only

# The Liberty.
setup; sed -i 's/pin (S0)/pin (S9)/' "$TMP/s0.lib"; expect_fail "Liberty without pin S0" "no pin (S0)" --lib "$TMP/s0.lib"
setup; sed -i 's/cell (ringend)/cell (bias)/' "$TMP/s0.lib"; expect_fail "Liberty without cell ringend" "no cell (ringend)" --lib "$TMP/s0.lib"
setup; sed -i '/pin (S0)/,/}/{/capacitance/d}' "$TMP/s0.lib"; expect_fail "Liberty pin S0 without a capacitance" "needs one capacitance" --lib "$TMP/s0.lib"
setup; with_value 0.0001x9; expect_fail "garbled capacitance" "is not a number" --lib "$TMP/s0.lib"
setup; sed -i 's/(1, pf)/(1, nf)/' "$TMP/s0.lib"; expect_fail "capacitance unit nf" "reads pf or ff" --lib "$TMP/s0.lib"
setup; expect_fail "missing Liberty" "cannot read" --lib "$TMP/none.lib"
setup; expect_fail "no --lib" "--lib is needed"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
