#!/usr/bin/env bash
# scripts/synth_drc.py: the kit's DRC deck (run_drc.py) on synth's test cases.
#   - the real cases tests/cases/synth_ok/npn_pair_nx1.sp and npn_pair_nx2.sp:
#     one PCell export, synth, one real run of the kit's deck each (about
#     20 s each on 2 KLayout threads); each must pass with 0 markers; the
#     run times are printed
#   - a planted error: the Nx=1 GDS with an extra 0.10 um x 0.10 um square of
#     Metal1 2 um right of the cell, added here with klayout.db; a real deck
#     run must fail (exit 1) and name M1.a
#   - a missing netlist, a netlist synth refuses (tests/cases/synth/body_not_vee.sp),
#     a missing bexlay, a kit that is not there (PDK_ROOT=.../nokit) and a file
#     that is not a GDS fail with exit 2
#   - a deck that does not reach its end, faked by PYTHON_EXE=a script made
#     here: no "Total DRC Run time", a Traceback, no deck log, a deck log
#     without "completed in", an exit status that disagrees with the report:
#     each exits 2
#   - --report-only on hand-written report databases in tests/cases/synth_drc:
#     zero markers passes; one marker fails (exit 1) and names M1.a; the
#     counts per rule of a report with 6 markers of 3 rules; a report cut off
#     mid-file, a marker value that cannot be parsed, a marker of an undeclared
#     rule, a report without items and a missing file exit 2; a missing file
#     next to a clean one, and a garbled one next to one with a marker, exit 2
# Prints one line per case and a last line "N passed, M failed".
#
# Usage: BEXLAY=/path/to/bexlay bash tests/cli/test_synth_drc.sh   (from anywhere)
# Needs klayout, Python's klayout module and the kit ($PDK_ROOT, default /opt/pdk).
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
export BEXLAY=${BEXLAY:-$ROOT/build/cmake/bexlay}
[[ $BEXLAY == /* ]] || BEXLAY=$ROOT/$BEXLAY
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export CASES=$ROOT/tests/cases/synth_drc
SDRC=$ROOT/scripts/synth_drc.py
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_synth_drc.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# expect NAME STATUS FRAGMENT [FRAGMENT...] -- ARGS: synth_drc.py exits with
# STATUS and prints (stdout or stderr) every FRAGMENT.
expect() {
  local name=$1 want=$2
  shift 2
  local frags=()
  while [[ $1 != -- ]]; do frags+=("$1"); shift; done
  shift
  python3 "$SDRC" "$@" >"$TMP/$name.out" 2>&1
  local got=$?
  if [[ $got -ne $want ]]; then
    fail "$name" "exit $got, expected $want: $(tail -3 "$TMP/$name.out" | tr '\n' ' ')"
    return
  fi
  local f
  for f in "${frags[@]}"; do
    if ! grep -qF -- "$f" "$TMP/$name.out"; then
      fail "$name" "no \"$f\" in the output: $(tail -3 "$TMP/$name.out" | tr '\n' ' ')"
      return
    fi
  done
  pass "$name"
}

# --- the real cases: synth and a real run of the kit's deck each ------------
NX1=$ROOT/tests/cases/synth_ok/npn_pair_nx1.sp
NX2=$ROOT/tests/cases/synth_ok/npn_pair_nx2.sp
python3 "$SDRC" --out "$TMP/real" "$NX1" "$NX2" >"$TMP/real.out" 2>&1
st=$?
sed 's/^/  /' "$TMP/real.out"
for c in npn_pair_nx1 npn_pair_nx2; do
  if grep -q "^$c: pass, 0 markers; run_drc.py [0-9.]* s" "$TMP/real.out"; then
    pass "real_$c ($(grep "^$c:" "$TMP/real.out" | sed 's/.*; run_drc.py/run_drc.py/'))"
  else
    fail "real_$c" "$(grep "^$c:" "$TMP/real.out" || echo "no line for $c")"
  fi
done
[[ $st -eq 0 ]] && pass "real_exit" || fail "real_exit" "exit $st, expected 0"

# --- a planted error: a 0.10 um square of Metal1 (8/0) beside the Nx=1 cell ---
GDS1=$TMP/real/npn_pair_nx1/npn_pair_nx1.gds
if [[ -f $GDS1 ]]; then
  mkdir -p "$TMP/plant/tmp"
  TMPDIR=$TMP/plant/tmp python3 - "$GDS1" "$TMP/plant/planted.gds" >"$TMP/plant.out" 2>&1 <<'PY'
import sys
import klayout.db as kdb
ly = kdb.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
b = top.dbbox()
x, y = b.right + 2.0, b.bottom + 2.0
top.shapes(ly.layer(8, 0)).insert(kdb.DBox(x, y, x + 0.10, y + 0.10))
ly.write(sys.argv[2])
PY
  if [[ -f $TMP/plant/planted.gds ]]; then
    expect planted_metal1_square 1 "planted: FAIL" "M1.a x" -- --out "$TMP/plantrun" --gds "$TMP/plant/planted.gds"
    sed 's/^/  /' "$TMP/planted_metal1_square.out"
  else
    fail planted_metal1_square "cannot plant the square: $(tail -2 "$TMP/plant.out" | tr '\n' ' ')"
  fi
else
  fail planted_metal1_square "the real run left no $GDS1"
fi

# --- inputs or tools that are not there --------------------------------------
expect missing_netlist 2 "no_such: FAIL, cannot run: no such netlist" -- --out "$TMP/m1" "$CASES/no_such.sp"
expect synth_refuses 2 "body_not_vee: FAIL, cannot run: bexlay synth failed" -- --out "$TMP/m2" "$ROOT/tests/cases/synth/body_not_vee.sp"
BEXLAY=$TMP/no_bexlay expect missing_bexlay 2 "bexlay binary not found" -- --out "$TMP/m3" "$NX1"
if [[ -f $GDS1 ]]; then
  PDK_ROOT=$TMP/nokit expect no_kit 2 "no kit DRC runner" -- --out "$TMP/m4" --gds "$GDS1"
else
  fail no_kit "the real run left no $GDS1"
fi
expect not_gds 2 "not a GDS file" -- --out "$TMP/m5" --gds "$CASES/clean.lyrdb"

# --- decks that do not reach their end (PYTHON_EXE faked) --------------------
# The fake takes run_drc.py's arguments; FAKE says what it leaves behind
# (its report: $CASES/one_marker.lyrdb, one M1.a marker).
cat >"$TMP/fake_run_drc" <<'SH'
#!/usr/bin/env bash
for a in "$@"; do
  case $a in
    --path=*) gds=${a#--path=} ;;
    --run_dir=*) run=${a#--run_dir=} ;;
    --topcell=*) top=${a#--topcell=} ;;
  esac
done
stem=$(basename "$gds" .gds)
mkdir -p "$run"
case $FAKE in
  silent) exit 0 ;;
  traceback) echo "Traceback (most recent call last):"; echo "Total DRC Run time: 1.00 seconds"; exit 1 ;;
  no_deck_log) echo "Total DRC Run time: 1.00 seconds"; exit 0 ;;
  incomplete|disagree)
    echo "run" >"$run/${stem}_${top}_main.log"
    [[ $FAKE == disagree ]] && echo "KLayout DRC run for tables 'main' completed in 1 s" >"$run/${stem}_${top}_main.log"
    echo "KLayout DRC run for maximum ruleSet completed in 1 s" >"$run/${stem}_${top}_sg13g2_maximal.log"
    sed "s/npn_pair_nx1/$top/" "$CASES/one_marker.lyrdb" >"$run/${stem}_${top}_full.lyrdb"
    echo "Total DRC Run time: 1.00 seconds"
    exit 0 ;;
esac
exit 3
SH
chmod +x "$TMP/fake_run_drc"
if [[ -f $GDS1 ]]; then
  F=(--out "$TMP/f" --gds "$GDS1")
  PYTHON_EXE=$TMP/fake_run_drc FAKE=silent expect deck_silent 2 "run_drc.py did not reach its end (exit 0" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_drc FAKE=traceback expect deck_traceback 2 "run_drc.py did not reach its end (exit 1" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_drc FAKE=no_deck_log expect deck_no_log 2 "left no log of the main deck" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_drc FAKE=incomplete expect deck_incomplete 2 "the main deck did not complete" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_drc FAKE=disagree expect deck_exit_disagrees 2 "run_drc.py exit 0 but the report has 1 marker" -- "${F[@]}"
else
  fail deck_fakes "the real run left no $GDS1"
fi

# --- --report-only on hand-written report databases --------------------------
R=(--report-only)
expect report_clean 0 "clean: pass, 0 markers" "1 clean" -- "${R[@]}" "$CASES/clean.lyrdb"
expect report_one_marker 1 "one_marker: FAIL, 1 marker (M1.a x1)" -- "${R[@]}" "$CASES/one_marker.lyrdb"
expect report_counts 1 "counts: FAIL, 6 markers (Cnt.b x1, M1.a x2, M1.d x3)" -- "${R[@]}" "$CASES/counts.lyrdb"
expect report_garbled 2 "garbled: FAIL, cannot read" "not a readable report database" -- "${R[@]}" "$CASES/garbled.lyrdb"
expect report_garbled_marker 2 "marker 1 (M1.a)" "cannot be parsed" -- "${R[@]}" "$CASES/garbled_marker.lyrdb"
expect report_unknown_rule 2 "rule V9.z is not a category of the report" -- "${R[@]}" "$CASES/unknown_rule.lyrdb"
expect report_no_items 2 "without categories, cells or items" -- "${R[@]}" "$CASES/no_items.lyrdb"
expect report_missing 2 "no such report database" -- "${R[@]}" "$CASES/no_such.lyrdb"
expect report_clean_then_missing 2 "clean: pass" "no such report database" -- "${R[@]}" "$CASES/clean.lyrdb" "$CASES/no_such.lyrdb"
expect report_missing_then_clean 2 "clean: pass" "no such report database" -- "${R[@]}" "$CASES/no_such.lyrdb" "$CASES/clean.lyrdb"
expect report_marker_then_garbled 2 "one_marker: FAIL, 1 marker" "garbled: FAIL, cannot read" -- "${R[@]}" "$CASES/one_marker.lyrdb" "$CASES/garbled.lyrdb"
expect report_garbled_then_marker 2 "one_marker: FAIL, 1 marker" "garbled: FAIL, cannot read" -- "${R[@]}" "$CASES/garbled.lyrdb" "$CASES/one_marker.lyrdb"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
