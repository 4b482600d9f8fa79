#!/usr/bin/env bash
# scripts/synth_lvs.py: the kit's KLayout LVS (run_lvs.py) on synth's test
# cases, each against its own netlist.
#   - the real cases tests/cases/synth_ok/clamp_vcc.sp, follower_vcc.sp and
#     diode_vcc.sp (an npn13G2 collector or base on VCC): one PCell export,
#     synth, one real run of the kit's deck each (about 10 s each); each must
#     match; the run times are printed
#   - planted faults, real deck runs on follower_vcc's GDS: against a
#     reference with XQ2's base and collector swapped, and with the Via1
#     that joins the collectors to the VCC rail taken out (klayout.db); each
#     must fail (exit 1)
#   - a missing netlist, a netlist synth refuses (tests/cases/synth/body_not_vee.sp),
#     a missing bexlay, a kit that is not there (PDK_ROOT=.../nokit), --gds
#     without --reference: exit 2
#   - a deck that does not reach its end, faked by PYTHON_EXE=a script made
#     here: exit 1, a Traceback, no deck log, a deck log without a verdict,
#     a log that says match beside a report that does not: each exits 2
#   - --report-only on hand-written report databases in tests/cases/synth_lvs:
#     a clean one (short and long form) passes; a mismatching one, one whose
#     circuit pair matched but whose log holds port errors, and one matched
#     with a warning fail (exit 1); a report cut off mid-file, one without a
#     cross-reference, one with an unknown status, one that is no LVS report
#     and a missing file exit 2; a missing or garbled one beside a clean or
#     mismatching one exits 2, in either order
# Prints one line per case and a last line "N passed, M failed".
#
# Usage: BEXLAY=/path/to/bexlay bash tests/cli/test_synth_lvs.sh   (from anywhere)
# Needs klayout, Python's klayout module and the kit ($PDK_ROOT, default /opt/pdk).
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
export BEXLAY=${BEXLAY:-$ROOT/build/cmake/bexlay}
[[ $BEXLAY == /* ]] || BEXLAY=$ROOT/$BEXLAY
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export CASES=$ROOT/tests/cases/synth_lvs
SLVS=$ROOT/scripts/synth_lvs.py
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_synth_lvs.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# expect NAME STATUS FRAGMENT [FRAGMENT...] -- ARGS: synth_lvs.py exits with
# STATUS and prints (stdout or stderr) every FRAGMENT.
expect() {
  local name=$1 want=$2
  shift 2
  local frags=()
  while [[ $1 != -- ]]; do frags+=("$1"); shift; done
  shift
  python3 "$SLVS" "$@" >"$TMP/$name.out" 2>&1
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
OK=$ROOT/tests/cases/synth_ok
python3 "$SLVS" --out "$TMP/real" "$OK/clamp_vcc.sp" "$OK/follower_vcc.sp" "$OK/diode_vcc.sp" >"$TMP/real.out" 2>&1
st=$?
sed 's/^/  /' "$TMP/real.out"
for c in clamp_vcc follower_vcc diode_vcc; do
  if grep -q "^$c: pass, netlists match; .* run_lvs.py [0-9.]* s" "$TMP/real.out"; then
    pass "real_$c ($(grep "^$c:" "$TMP/real.out" | sed 's/.*; run_lvs.py/run_lvs.py/'))"
  else
    fail "real_$c" "$(grep "^$c:" "$TMP/real.out" || echo "no line for $c")"
  fi
done
[[ $st -eq 0 ]] && pass "real_exit" || fail "real_exit" "exit $st, expected 0"

# --- planted faults on follower_vcc's GDS ------------------------------------
GDS=$TMP/real/follower_vcc/follower_vcc.gds
if [[ -f $GDS ]]; then
  sed 's/^XQ2 VCC A_N Y_N VEE/XQ2 A_N VCC Y_N VEE/' "$OK/follower_vcc.sp" >"$TMP/swapped.sp"
  if cmp -s "$TMP/swapped.sp" "$OK/follower_vcc.sp"; then
    fail planted_swapped_reference "the sed found no XQ2 line to swap"
  else
    expect planted_swapped_reference 1 "follower_vcc: FAIL, netlists do not match" -- \
      --out "$TMP/p1" --gds "$GDS" --reference "$TMP/swapped.sp"
    sed 's/^/  /' "$TMP/planted_swapped_reference.out"
  fi
  # The Via1 cuts centred on the routing row inside the VCC rail (y 14.88 um).
  mkdir -p "$TMP/cut/tmp"
  TMPDIR=$TMP/cut/tmp python3 - "$GDS" "$TMP/cut/follower_cut.gds" >"$TMP/cut.out" 2>&1 <<'PY'
import sys
import klayout.db as kdb
ly = kdb.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
via1 = ly.layer(19, 0)
cut = [s for s in top.shapes(via1).each() if abs(s.bbox().center().y - 14880) < 5]
for s in cut:
    top.shapes(via1).erase(s)
print(len(cut))
ly.write(sys.argv[2])
PY
  if [[ -f $TMP/cut/follower_cut.gds && $(tail -1 "$TMP/cut.out") -ge 1 ]]; then
    expect planted_rail_via_cut 1 "follower_cut: FAIL, netlists do not match" "VCC" -- \
      --out "$TMP/p2" --gds "$TMP/cut/follower_cut.gds" --reference "$OK/follower_vcc.sp"
    sed 's/^/  /' "$TMP/planted_rail_via_cut.out"
  else
    fail planted_rail_via_cut "no Via1 on the VCC rail to take out: $(tail -2 "$TMP/cut.out" | tr '\n' ' ')"
  fi
else
  fail planted_faults "the real run left no $GDS"
fi

# --- inputs or tools that are not there --------------------------------------
expect missing_netlist 2 "no_such: FAIL, cannot run: no such netlist" -- --out "$TMP/m1" "$CASES/no_such.sp"
expect synth_refuses 2 "body_not_vee: FAIL, cannot run: bexlay synth failed" -- --out "$TMP/m2" "$ROOT/tests/cases/synth/body_not_vee.sp"
BEXLAY=$TMP/no_bexlay expect missing_bexlay 2 "bexlay binary not found" -- --out "$TMP/m3" "$OK/diode_vcc.sp"
if [[ -f $GDS ]]; then
  PDK_ROOT=$TMP/nokit expect no_kit 2 "no kit LVS runner" -- --out "$TMP/m4" --gds "$GDS" --reference "$OK/follower_vcc.sp"
  expect gds_without_reference 2 "--gds takes one GDS and --reference NETLIST" -- --out "$TMP/m5" --gds "$GDS"
else
  fail no_kit "the real run left no $GDS"
fi

# --- decks that do not reach their end (PYTHON_EXE faked) --------------------
# The fake takes run_lvs.py's arguments; FAKE says what it leaves behind.
cat >"$TMP/fake_run_lvs" <<'SH'
#!/usr/bin/env bash
for a in "$@"; do
  case $a in
    --layout=*) gds=${a#--layout=} ;;
    --run_dir=*) run=${a#--run_dir=} ;;
    --topcell=*) top=${a#--topcell=} ;;
  esac
done
stem=$(basename "$gds"); stem=${stem%%.*}
mkdir -p "$run"
case $FAKE in
  exit1) echo "KLayout LVS execution failed."; exit 1 ;;
  traceback) echo "Traceback (most recent call last):"; exit 0 ;;
  no_deck_log) exit 0 ;;
  no_verdict)
    echo "LVS Total Run time 1.0 seconds" >"$run/$stem.log"
    sed "s/X(bias BIAS /X($top BIAS /" "$CASES/clean.lvsdb" >"$run/$stem.lvsdb"
    exit 0 ;;
  disagree)
    echo "INFO : Congratulations! Netlists match." >"$run/$stem.log"
    sed "s/X(bias BIAS /X($top BIAS /" "$CASES/nomatch.lvsdb" >"$run/$stem.lvsdb"
    exit 0 ;;
esac
exit 3
SH
chmod +x "$TMP/fake_run_lvs"
if [[ -f $GDS ]]; then
  F=(--out "$TMP/f" --gds "$GDS" --reference "$OK/follower_vcc.sp")
  PYTHON_EXE=$TMP/fake_run_lvs FAKE=exit1 expect deck_exit1 2 "run_lvs.py did not reach its end (exit 1" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_lvs FAKE=traceback expect deck_traceback 2 "run_lvs.py did not reach its end (exit 0" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_lvs FAKE=no_deck_log expect deck_no_log 2 "run_lvs.py left no log of the deck" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_lvs FAKE=no_verdict expect deck_no_verdict 2 "the deck's log gives no verdict" -- "${F[@]}"
  PYTHON_EXE=$TMP/fake_run_lvs FAKE=disagree expect deck_disagrees 2 "the deck's log says match, its report" -- "${F[@]}"
else
  fail deck_fakes "the real run left no $GDS"
fi

# --- --report-only on hand-written report databases --------------------------
R=(--report-only)
expect report_clean 0 "clean: pass, netlists match" "1 matched" -- "${R[@]}" "$CASES/clean.lvsdb"
expect report_long_clean 0 "long_clean: pass, netlists match" -- "${R[@]}" "$CASES/long_clean.lvsdb"
expect report_nomatch 1 "nomatch: FAIL, netlists do not match: bias/BIAS: no match" "6 nets not matched" -- "${R[@]}" "$CASES/nomatch.lvsdb"
expect report_port_mismatch 1 "port_mismatch: FAIL" "Port mismatch '\$7' vs. 'VCC'" -- "${R[@]}" "$CASES/port_mismatch.lvsdb"
expect report_warning 1 "warning: FAIL, netlists do not match: bias/BIAS: match with warning" -- "${R[@]}" "$CASES/warning.lvsdb"
expect report_garbled 2 "garbled: FAIL, cannot read" "the report is cut off" -- "${R[@]}" "$CASES/garbled.lvsdb"
expect report_no_xref 2 "no comparison in the report" -- "${R[@]}" "$CASES/no_xref.lvsdb"
expect report_unknown_status 2 "unknown status 'Q'" -- "${R[@]}" "$CASES/unknown_status.lvsdb"
expect report_no_header 2 "not a KLayout LVS report database" -- "${R[@]}" "$CASES/no_header.lvsdb"
expect report_missing 2 "no such report database" -- "${R[@]}" "$CASES/no_such.lvsdb"
expect report_clean_then_missing 2 "clean: pass" "no such report database" -- "${R[@]}" "$CASES/clean.lvsdb" "$CASES/no_such.lvsdb"
expect report_missing_then_clean 2 "clean: pass" "no such report database" -- "${R[@]}" "$CASES/no_such.lvsdb" "$CASES/clean.lvsdb"
expect report_nomatch_then_garbled 2 "nomatch: FAIL, netlists do not match" "garbled: FAIL, cannot read" -- "${R[@]}" "$CASES/nomatch.lvsdb" "$CASES/garbled.lvsdb"
expect report_garbled_then_nomatch 2 "nomatch: FAIL, netlists do not match" "garbled: FAIL, cannot read" -- "${R[@]}" "$CASES/garbled.lvsdb" "$CASES/nomatch.lvsdb"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
