#!/usr/bin/env bash
# scripts/quiet_check.py (the post of signoff's bench quiet) on the run
# folders of tests/cases/quiet (quiet.raw and run.log, written by
# tests/cases/quiet/make_cases.py; no simulation):
#   - max_first (the window's largest sample before its least), min_first
#     (the least first), binary_plots (three plots, as the deck writes),
#     ascii_plots (the same in ASCII): pass, each with
#     its figures found again (ipp_cmux_held 50 uA, ipp_kit_held 250 uA,
#     ipp_ratio_clock the larger clock ratio: the edge one in max_first,
#     the mid one in min_first); a spike in the settling period is left out
#   - a figure 1.9 % off passes, 2.1 % off fails naming it; ipp_ratio_clock
#     printed as the smaller clock ratio fails
#   - the supply vector icc_cmux_held missing, a truncated raw file, a
#     garbled header, no raw file, an unreadable or missing figure line, a
#     time scale short of 254 ns: each fails with its message
#   - --peaks names the time and the last edges of each trace's largest and
#     least samples in the window, in both orders
#   - the committed cases equal make_cases.py's output
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/quiet
CHECK=$ROOT/scripts/quiet_check.py
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
finish() { echo "$passed passed, $failed failed"; [[ $failed -eq 0 ]]; exit $?; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_quiet_check.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT

# run CASE: the check on the case's folder, through SIGNOFF_DIR as signoff
# runs it; status in $st, stdout in $TMP/out.txt, stderr in $TMP/err.txt
run() {
  (cd "$ROOT" && SIGNOFF_DIR=$CASES/$1 python3 "$CHECK") >"$TMP/out.txt" 2>"$TMP/err.txt"
  st=$?
}
# passes CASE 'line'...: exit 0, 16 lines, each given line among them
passes() {
  local case=$1; shift
  run "$case"
  if [[ $st -ne 0 ]]; then fail "$case" "exit $st: $(cat "$TMP/err.txt")"; return; fi
  local n; n=$(grep -c '^quiet_check: ' "$TMP/out.txt")
  if [[ $n -ne 16 ]]; then fail "$case" "$n lines, not 16"; return; fi
  if grep -qE '^\s*[A-Za-z_]\w*\s*=' "$TMP/out.txt"; then fail "$case" "prints a 'name = ' line, which signoff would judge"; return; fi
  for line in "$@"; do
    grep -qF -- "$line" "$TMP/out.txt" || { fail "$case" "no line with '$line'"; return; }
  done
  pass "$case"
}
# fails CASE 'message': exit 1 and the message on stderr
fails() {
  run "$1"
  if [[ $st -ne 1 ]]; then fail "$1" "exit $st, not 1"; return; fi
  grep -qF -- "$2" "$TMP/err.txt" || { fail "$1" "no '$2' in: $(cat "$TMP/err.txt")"; return; }
  pass "$1"
}

passes max_first "ipp_cmux_held deck 50 uA raw 50 uA off 0.000 %" "ipp_kit_held deck 250 uA raw 250 uA" \
  "ipp_ratio_held deck 0.2 raw 0.2 " "ipp_ratio_clock deck 0.492308 raw 0.492308" "ipp_ratio_clock_edge deck 0.492308"
passes min_first "ipp_cmux_held deck 50 uA raw 50 uA off 0.000 %" "ipp_ratio_clock deck 0.666667 raw 0.666667" \
  "ipp_ratio_clock_mid deck 0.666667"
passes binary_plots "ipp_cmux_held deck 50 uA raw 50 uA" "ipp_ratio_clock deck 0.492308 raw 0.492308"
passes ascii_plots "ipp_cmux_held deck 50 uA raw 50 uA" "ipp_ratio_clock deck 0.492308 raw 0.492308"
passes off_1p9 "ipp_kit_clock_mid deck 509.5 uA raw 500 uA off 1.900 % (at most 2 %): agrees"
fails off_2p1 "differ from the raw file's by over 2 %: ipp_kit_clock_mid"
grep -qF "ipp_kit_clock_mid deck 510.5 uA raw 500 uA off 2.100 % (at most 2 %): DIFFERS" "$TMP/out.txt" \
  && pass "off_2p1 line" || fail "off_2p1 line" "no DIFFERS line for ipp_kit_clock_mid"
fails clock_smaller "by over 2 %: ipp_ratio_clock"
fails no_supply "has no vector icc_cmux_held"
fails truncated "cut short"
fails garbled_header "garbled header: No. Points: '2x5' is not a count"
fails no_raw "quiet.raw: no such file"
fails bad_line "cannot read the figure ipp_ratio_held"
fails no_line "no line 'ipp_kit_vss_clock_edge = number'"
fails short_time "time scale ends at 200 ns"

# --peaks: where the window's largest and least samples fall (max_first:
# largest at 140.5 ns, least at 200.5 ns; min_first: the other way round;
# the settling spike at 50.5 ns is left out); no raw file fails
peaks() {
  (cd "$ROOT" && python3 "$CHECK" --dir "$CASES/$1" --peaks) >"$TMP/out.txt" 2>"$TMP/err.txt"
  st=$?
  if [[ $st -ne 0 ]]; then fail "peaks $1" "exit $st: $(cat "$TMP/err.txt")"; return; fi
  [[ $(grep -c '^quiet_peak: ' "$TMP/out.txt") -eq 12 ]] || { fail "peaks $1" "not 12 lines"; return; }
  grep -qF -- "$2" "$TMP/out.txt" || { fail "peaks $1" "no line with '$2'"; return; }
  pass "peaks $1"
}
peaks max_first "icc_cmux_held (cmux2_x1's VCC pin current): max -580.0 uA at 140.5000 ns (bit 140 + 500.0 ps; edges at 140 ns: B 1->0); min -630.0 uA at 200.5000 ns"
peaks min_first "icc_cmux_clock_mid (cmux2_x1's VCC pin current): max -482.0 uA at 200.5000 ns (bit 200 + 500.0 ps; edges at 200.5 ns: S0 falls); min -762.0 uA at 140.5000 ns (bit 140 + 500.0 ps; edges at 140.5 ns: S0 falls)"
(cd "$ROOT" && python3 "$CHECK" --dir "$CASES/no_raw" --peaks) >"$TMP/out.txt" 2>"$TMP/err.txt"
[[ $? -eq 1 ]] && grep -qF "quiet.raw: no such file" "$TMP/err.txt" && pass "peaks no_raw" || fail "peaks no_raw" "$(cat "$TMP/err.txt")"

# no run folder at all
(cd "$ROOT" && env -u SIGNOFF_DIR python3 "$CHECK") >"$TMP/out.txt" 2>"$TMP/err.txt"
[[ $? -eq 1 ]] && grep -qF "no run folder" "$TMP/err.txt" && pass "no SIGNOFF_DIR" || fail "no SIGNOFF_DIR" "$(cat "$TMP/err.txt")"

# the committed cases are the generator's
python3 "$CASES/make_cases.py" --out "$TMP/cases" && cp "$CASES/make_cases.py" "$TMP/cases/" \
  && diff -r "$CASES" "$TMP/cases" >"$TMP/diff.txt" && pass "cases equal make_cases.py's output" \
  || fail "cases equal make_cases.py's output" "$(head -5 "$TMP/diff.txt")"
finish
