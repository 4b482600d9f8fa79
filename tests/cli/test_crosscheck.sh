#!/usr/bin/env bash
# benches/crosscheck/crosscheck.py, the comparison itself, on hand-written
# decks (tests/cases/crosscheck) run by a stand-in for ngspice
# (fake_ngspice.sh, which prints the deck's "*> " lines) and a made-up kit
# folder holding only ihp-sg13g2/libs.tech/ngspice/.spiceinit:
#   - the good case passes, with .spiceinit copied into the run folder
#   - a value at the tolerance passes; one just past it fails, above and below,
#     for an absolute, a relative and a reference (another run's) tolerance
#   - a missing, garbled (1.2.3, nan, empty) or doubled output line fails;
#     a table row with a missing field, a non-number, no header or no row fails
#   - ngspice's non-zero exit, an "Error" or "Warning" line (exit 0), or a
#     run past --timeout fails
#   - a missing deck, ngspice, kit (PDK_ROOT with no ihp-sg13g2, here `nokit`)
#     or a garbled figures file stops the check with exit 2 and a message;
#     so does a non-empty run folder that an earlier run did not make
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/crosscheck
DRIVER=$ROOT/benches/crosscheck/crosscheck.py
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_crosscheck.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

mkdir -p "$TMP/kit/ihp-sg13g2/libs.tech/ngspice"
echo "* stand-in .spiceinit" >"$TMP/kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
KIT_ROOT=$TMP/kit

setup() {
  rm -rf "$TMP/c" && mkdir -p "$TMP/c" && cp "$CASES"/*.sp "$CASES/figures.txt" "$TMP/c/"
}
run() {  # extra arguments go to the driver
  PDK_ROOT=${PDK_ROOT_T:-$KIT_ROOT} python3 "$DRIVER" --figures "$TMP/c/figures.txt" \
    --run "$TMP/run" --ngspice "$CASES/fake_ngspice.sh" --timeout 1 "$@" >"$TMP/out.txt" 2>&1
}
# expect NAME STATUS FRAGMENT: the driver exits with STATUS and prints FRAGMENT
expect() {
  run; local st=$?
  if [[ $st -ne $2 ]]; then
    fail "$1" "exit status $st, want $2: $(tail -c 400 "$TMP/out.txt")"
  elif ! grep -qF -- "$3" "$TMP/out.txt"; then
    fail "$1" "output lacks '$3': $(tail -c 400 "$TMP/out.txt")"
  else
    pass "$1"
  fi
}
# setline DECK OLD NEW: replace the output line starting with OLD in a deck copy
setline() { sed -i "s|^\*> $2.*|*> $3|" "$TMP/c/$1"; }

setup
expect "good case" 0 "5 figures, 0 missed"
[[ -f $TMP/run/.spiceinit ]] && pass "kit .spiceinit copied into the run folder" \
  || fail "kit .spiceinit copied into the run folder" "no $TMP/run/.spiceinit"
grep -q "^ok    good.sp  *a_ua  *100.004 " "$TMP/out.txt" && pass "figure printed with the run's value" \
  || fail "figure printed with the run's value" "$(grep a_ua "$TMP/out.txt")"

# absolute tolerance 0.005 around 100
setup; setline good.sp a_ua "a_ua = 100.005"
expect "absolute: at the tolerance, above" 0 "0 missed"
setup; setline good.sp a_ua "a_ua = 99.995"; setline other.sp c_ua "c_ua = 99.995"
expect "absolute: at the tolerance, below" 0 "0 missed"
setup; setline good.sp a_ua "a_ua = 100.0051"
expect "absolute: just past, above" 1 "MISS  good.sp"
setup; setline good.sp a_ua "a_ua = 99.9949"
expect "absolute: just past, below" 1 "MISS  good.sp"
# relative tolerance 1 % of 0.5 = 0.005
setup; setline good.sp b_v "b_v = 0.505"
expect "relative: at the tolerance" 0 "0 missed"
setup; setline good.sp b_v "b_v = 0.50501"
expect "relative: just past, above" 1 "b_v"
setup; setline good.sp b_v "b_v = 0.49499"
expect "relative: just past, below" 1 "b_v"
# reference: other.sp c_ua against good.sp a_ua (100.004) within 0.005
setup; setline other.sp c_ua "c_ua = 100.0091"
expect "reference: just past, above" 1 "off by +0.0051"
setup; setline other.sp c_ua "c_ua = 99.9989"
expect "reference: just past, below" 1 "off by -0.0051"
# table rows
setup; setline good.sp tt "tt 10.0051 2.0"
expect "table: just past the tolerance" 1 "tt.x_uA"
setup; setline good.sp tt "tt 10.0"
expect "table: row with a missing field" 1 "row tt: 2 fields, header has 3"
setup; setline good.sp ss "ss 12.0 3.O"
expect "table: non-number in a row" 1 "column y: not a number"
setup; sed -i '/^\*> ss /d' "$TMP/c/good.sp"
expect "table: missing row" 1 "[not printed]"
setup; sed -i '/^\*> corner /d' "$TMP/c/good.sp"
expect "table: no header line" 1 "before the header line"

# missing, garbled and doubled output lines
setup; sed -i '/^\*> a_ua /d' "$TMP/c/good.sp"
expect "missing output line" 1 "[not printed]"
grep -q "reference =good.sp:a_ua not printed" "$TMP/out.txt" && pass "missing line also fails the figure that refers to it" \
  || fail "missing line also fails the figure that refers to it" "$(grep c_ua "$TMP/out.txt")"
setup; setline good.sp a_ua "a_ua = 1.2.3"
expect "garbled value 1.2.3" 1 "value not a number"
setup; setline good.sp a_ua "a_ua = nan"
expect "garbled value nan" 1 "value not a number"
setup; setline good.sp a_ua "a_ua = "
expect "empty value" 1 "value not a number"
setup; echo "*> a_ua = 100.004" >>"$TMP/c/good.sp"
expect "line printed twice" 1 "a_ua printed twice"

# ngspice failures
setup; echo "*exit 1" >>"$TMP/c/good.sp"
expect "ngspice exit status 1" 1 "ngspice exit status 1"
setup; echo "*2> Error: no such vector itail" >>"$TMP/c/good.sp"
expect "Error line with exit status 0" 1 "ngspice: Error: no such vector"
setup; echo "*2> Warning: singular matrix" >>"$TMP/c/good.sp"
expect "Warning line with exit status 0" 1 "ngspice: Warning: singular matrix"
setup; echo "*> ERROR: fatal error in ngspice, exit(1)" >>"$TMP/c/good.sp"
expect "fatal error line on stdout" 1 "fatal error"
setup; echo "*sleep 3" >>"$TMP/c/other.sp"
expect "ngspice past the time-out" 1 "ngspice timed out after 1 s"

# the check cannot start
setup; rm "$TMP/c/other.sp"
expect "missing deck" 2 "no deck"
setup; run --ngspice "$TMP/no_such_ngspice"; st=$?
[[ $st -eq 2 ]] && grep -qF "ngspice not found" "$TMP/out.txt" && pass "missing ngspice" \
  || fail "missing ngspice" "exit $st: $(tail -c 300 "$TMP/out.txt")"
setup; mkdir -p "$TMP/nokit"; PDK_ROOT_T=$TMP/nokit expect "no kit (PDK_ROOT without ihp-sg13g2)" 2 "no kit .spiceinit"
setup; echo "good.sp a_ua 100" >>"$TMP/c/figures.txt"
expect "figures file: line with too few fields" 2 "figure line not understood"
setup; echo "good.sp a_ua 100 abc source" >>"$TMP/c/figures.txt"
expect "figures file: bad tolerance" 2 "tolerance not understood"
setup; echo "good.sp a_ua 1O0 0.1 source" >>"$TMP/c/figures.txt"
expect "figures file: expected not a number" 2 "expected figure not a number"
setup; echo "other.sp c_ua =good.sp:zz 0.1 source" >>"$TMP/c/figures.txt"
expect "figures file: reference to an unlisted figure" 2 "is not a listed figure"
setup; : >"$TMP/c/figures.txt"
expect "figures file: empty" 2 "no figures"
setup; rm -rf "$TMP/run"; mkdir -p "$TMP/run"; echo keep >"$TMP/run/keep.txt"
expect "run folder with other files is not emptied" 2 "not emptying it"
[[ -f $TMP/run/keep.txt ]] && pass "run folder's other file kept" || fail "run folder's other file kept" "keep.txt gone"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
