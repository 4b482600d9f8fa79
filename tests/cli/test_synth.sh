#!/usr/bin/env bash
# bexlay synth and abstract from the command line:
#   - the PCell variants of cells/bias.sp, cells/cmux2_x1.sp and the synth_ok
#     cases, exported here by scripts/export_pcells.py (through
#     scripts/klayout_run.sh, KLayout's own TMPDIR)
#   - the export refuses npn13G2 le=0.7u (tests/cases/synth/npn_le.sp) at its
#     own line and writes nothing
#   - determinism: two runs on bias, ringend and cmux2_x1 give the same GDS bytes
#   - a missing PCell variant: the error names export_pcells.py and the file
#   - a failed run deletes an older output at --out
#   (tests/cases/synth/*.sp, the cases synth must refuse, run in
#   tests/cli/test_bad_netlists.sh with the reader's cases)
#   - tests/cases/synth_ok/*.sp: each must synthesise (its own checks clean)
#   - tests/cases/synth_cmim/*.sp: a cap_cmim one grid step too tall for the
#     frame and one in a cell too narrow for it, each refused
#   - tests/cases/synth_same/*.sp: each must give the GDS of the cell its
#     first line names, byte for byte
#   - bexlay abstract of each of those GDS gives its committed lef/CELL.lef byte for byte
# Each synth call is timed and printed against the plan's budget of 10 s a
# core cell; the time never fails a case.
#
# Usage: BEXLAY=/path/to/bexlay bash tests/cli/test_synth.sh   (from the repo root)
# Needs klayout and the kit ($PDK_ROOT, default /opt/pdk). Prints one line per
# case and a last line "N passed, M failed"; exits 1 if any case failed. A
# missing binary or klayout fails the cases that need it; nothing is skipped.
set -u

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
BEXLAY=${BEXLAY:-$ROOT/build/cmake/bexlay}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RULES=rules/sg13g2.json
FRAME=tall
BUDGET_S=10
TIMEFORMAT=%R

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_synth.XXXXXX") || { echo "cannot make a temporary directory"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT

cd "$ROOT" || { echo "cannot cd to $ROOT"; echo "0 passed, 1 failed"; exit 1; }

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
have_bexlay() { [[ -f $BEXLAY && -x $BEXLAY ]]; }
no_bexlay() { fail "$1" "bexlay binary not found or not executable: $BEXLAY"; }
excerpt() { head -c 400 "$1" | tr '\n' ' '; }

# synth NETLIST OUT ERRFILE [PCELLS]: runs bexlay synth, prints its time,
# returns its exit status. The subshell keeps bash's own crash report off.
synth() {
  local netlist=$1 out=$2 err=$3 pcells=${4:-$TMP/pcells} rc t
  { time { ("$BEXLAY" synth "$netlist" --rules "$RULES" --frame "$FRAME" --pcells "$pcells" --out "$out" \
      >/dev/null 2>"$err" </dev/null; exit $?) 2>/dev/null; }; } 2>"$TMP/time"
  rc=$?
  t=$(tail -n 1 "$TMP/time")
  echo "time synth $netlist -> $(basename "$out"): $t s (budget $BUDGET_S s a core cell), exit $rc"
  return $rc
}

# ---------------------------------------------------------------- PCell export
VARIANT=rppd_b=0_l=6.35u_w=0.5u
VARIANT_CELL=rppd_b0_l6p35u_w0p5u
name="export the bias PCell variant ($VARIANT.gds)"
if ! command -v klayout >/dev/null 2>&1; then
  fail "$name" "klayout not on PATH"
else
  # scripts/klayout_run.sh gives KLayout its own TMPDIR in $TMP/pcells.
  PDK_ROOT=$PDK_ROOT bash scripts/klayout_run.sh "$TMP/pcells" -zz -r scripts/export_pcells.py \
    -rd out="$TMP/pcells" -rd netlists="cells/bias.sp cells/cmux2_x1.sp $(echo tests/cases/synth_ok/*.sp tests/cases/synth_cmim/*.sp)" >"$TMP/export.log" 2>&1
  rc=$?
  if [[ $rc -ne 0 ]]; then
    fail "$name" "export_pcells.py exit $rc: $(excerpt "$TMP/export.log")"
  elif [[ ! -s $TMP/pcells/$VARIANT.gds ]]; then
    fail "$name" "no $TMP/pcells/$VARIANT.gds: $(excerpt "$TMP/export.log")"
  elif ! grep -qaF "$VARIANT_CELL" "$TMP/pcells/$VARIANT.gds"; then
    fail "$name" "$VARIANT.gds holds no cell named $VARIANT_CELL"
  else
    pass "$name"
  fi
fi

# A parameter that is not drawn, off its default, is refused by the export
# too, at its own line (a continuation line here), and nothing is written.
name="export_pcells.py refuses npn13G2 le=0.7u at tests/cases/synth/npn_le.sp:10"
if ! command -v klayout >/dev/null 2>&1; then
  fail "$name" "klayout not on PATH"
else
  PDK_ROOT=$PDK_ROOT bash scripts/klayout_run.sh "$TMP/pcells_le" -zz -r scripts/export_pcells.py \
    -rd out="$TMP/pcells_le" -rd netlists="tests/cases/synth/npn_le.sp" >"$TMP/export_le.log" 2>&1
  rc=$?
  want="tests/cases/synth/npn_le.sp:10: XQ1: npn13G2 le=0.7u is not drawn (only le=0.9u)"
  if [[ $rc -eq 0 ]]; then
    fail "$name" "exit 0: $(excerpt "$TMP/export_le.log")"
  elif ! grep -qF -- "$want" "$TMP/export_le.log"; then
    fail "$name" "no '$want': $(excerpt "$TMP/export_le.log")"
  elif compgen -G "$TMP/pcells_le/*.gds" >/dev/null; then
    fail "$name" "a GDS was written: $(ls "$TMP/pcells_le" | tr '\n' ' ')"
  else
    pass "$name"
  fi
fi

# ---------------------------------------------------------------- determinism
for cell in bias ringend cmux2_x1; do
  name="synth cells/$cell.sp twice gives the same GDS"
  if ! have_bexlay; then no_bexlay "$name"; continue; fi
  mkdir -p "$TMP/$cell"
  synth "cells/$cell.sp" "$TMP/$cell/a.gds" "$TMP/$cell/a.err"; rc_a=$?
  synth "cells/$cell.sp" "$TMP/$cell/b.gds" "$TMP/$cell/b.err"; rc_b=$?
  if [[ $rc_a -ne 0 ]]; then
    fail "$name" "first run exit $rc_a: $(excerpt "$TMP/$cell/a.err")"
  elif [[ $rc_b -ne 0 ]]; then
    fail "$name" "second run exit $rc_b: $(excerpt "$TMP/$cell/b.err")"
  elif [[ ! -s $TMP/$cell/a.gds || ! -s $TMP/$cell/b.gds ]]; then
    fail "$name" "exit 0 but a.gds or b.gds is missing or empty"
  elif ! cmp "$TMP/$cell/a.gds" "$TMP/$cell/b.gds" >"$TMP/cmp" 2>&1; then
    fail "$name" "$(cat "$TMP/cmp")"
  else
    pass "$name"
  fi
done

# ---------------------------------------------------------------- abstract
# bexlay abstract writes the GDS file's name into the LEF's first line
# ("from bias.gds"), so the GDS of the first run is copied to bias.gds first.
for cell in bias ringend cmux2_x1; do
  name="abstract of the synthesised $cell equals lef/$cell.lef"
  if ! have_bexlay; then no_bexlay "$name"; continue; fi
  if [[ ! -s $TMP/$cell/a.gds ]]; then
    fail "$name" "no GDS from the synth of cells/$cell.sp"
    continue
  fi
  mkdir -p "$TMP/abstract"
  cp "$TMP/$cell/a.gds" "$TMP/abstract/$cell.gds"
  ("$BEXLAY" abstract "$TMP/abstract/$cell.gds" --frame "$FRAME" --netlist "cells/$cell.sp" \
    --lef "$TMP/abstract/$cell.lef" >/dev/null 2>"$TMP/abstract/$cell.err" </dev/null; exit $?) 2>/dev/null
  rc=$?
  if [[ $rc -ne 0 ]]; then
    fail "$name" "abstract exit $rc: $(excerpt "$TMP/abstract/$cell.err")"
  elif [[ ! -f lef/$cell.lef ]]; then
    fail "$name" "no committed lef/$cell.lef"
  elif ! cmp -s "$TMP/abstract/$cell.lef" "lef/$cell.lef"; then
    fail "$name" "differs: $(diff "lef/$cell.lef" "$TMP/abstract/$cell.lef" | head -n 12 | tr '\n' ' ')"
  else
    pass "$name"
  fi
done

# ---------------------------------------------------------------- missing PCell variant
name="synth with an empty --pcells dir names export_pcells.py and $VARIANT.gds"
if ! have_bexlay; then
  no_bexlay "$name"
else
  mkdir -p "$TMP/empty_pcells" "$TMP/nopcell"
  out=$TMP/nopcell/bias.gds
  synth cells/bias.sp "$out" "$TMP/nopcell/err" "$TMP/empty_pcells"; rc=$?
  if [[ $rc -eq 0 ]]; then
    fail "$name" "exit status 0, expected an error"
  elif [[ $rc -ge 125 ]]; then
    fail "$name" "exit status $rc (crash, signal or exec failure)"
  elif ! grep -qF "export_pcells.py" "$TMP/nopcell/err"; then
    fail "$name" "stderr lacks 'export_pcells.py': $(excerpt "$TMP/nopcell/err")"
  elif ! grep -qF "$VARIANT.gds" "$TMP/nopcell/err"; then
    fail "$name" "stderr lacks '$VARIANT.gds': $(excerpt "$TMP/nopcell/err")"
  elif [[ -e $out || -e $out.tmp ]]; then
    fail "$name" "output left behind: $(ls "$TMP/nopcell" | tr '\n' ' ')"
  else
    pass "$name"
  fi
fi

# ---------------------------------------------------------------- older output deleted
name="a failed synth deletes an older file at --out"
bad=tests/cases/netlist/bad_value.sp
if ! have_bexlay; then
  no_bexlay "$name"
elif [[ ! -f $bad ]]; then
  fail "$name" "no case file $bad"
else
  mkdir -p "$TMP/old"
  out=$TMP/old/cell.gds
  echo "an older GDS of another run" >"$out"
  synth "$bad" "$out" "$TMP/old/err"; rc=$?
  if [[ $rc -eq 0 ]]; then
    fail "$name" "exit status 0 on $bad, expected an error"
  elif [[ $rc -ge 125 ]]; then
    fail "$name" "exit status $rc (crash, signal or exec failure)"
  elif [[ -e $out || -e $out.tmp ]]; then
    fail "$name" "the older $out is still there"
  else
    pass "$name"
  fi
fi

shopt -s nullglob
# ---------------------------------------------------------------- good synth inputs
# Each tests/cases/synth_ok/*.sp must synthesise: exit 0 and a GDS, which
# means its own checks (spacing, shorts, enclosures, area, grid) found nothing.
ok_cases=(tests/cases/synth_ok/*.sp)
[[ ${#ok_cases[@]} -eq 0 ]] && fail "tests/cases/synth_ok" "no case files"
for c in "${ok_cases[@]}"; do
  if ! have_bexlay; then no_bexlay "$c"; continue; fi
  mkdir -p "$TMP/ok"
  out=$TMP/ok/$(basename "$c" .sp).gds
  synth "$c" "$out" "$TMP/ok/err"; rc=$?
  if [[ $rc -ne 0 ]]; then
    fail "$c" "exit status $rc: $(excerpt "$TMP/ok/err")"
  elif [[ ! -s $out ]]; then
    fail "$c" "no GDS written"
  else
    pass "$c"
  fi
done

# ---------------------------------------------------------------- cap_cmim past its limits
# Each tests/cases/synth_cmim/*.sp must be refused with its "* expect:"
# fragment and leave no GDS: a cap one grid step taller than the frame
# allows (the at-limit one is tests/cases/synth_ok/cmim_l12.sp), and one in
# a cell too narrow for it. Their PCell variants are exported above.
cmim_cases=(tests/cases/synth_cmim/*.sp)
[[ ${#cmim_cases[@]} -eq 0 ]] && fail "tests/cases/synth_cmim" "no case files"
for c in "${cmim_cases[@]}"; do
  if ! have_bexlay; then no_bexlay "$c"; continue; fi
  want=$(sed -n '1s/^\* expect: //p' "$c")
  mkdir -p "$TMP/cmim"
  out=$TMP/cmim/$(basename "$c" .sp).gds
  synth "$c" "$out" "$TMP/cmim/err"; rc=$?
  if [[ -z $want ]]; then
    fail "$c" "no '* expect:' first line"
  elif [[ $rc -eq 0 || $rc -ge 125 ]]; then
    fail "$c" "exit status $rc, want a refusal"
  elif ! grep -qF -- "$want" "$TMP/cmim/err"; then
    fail "$c" "stderr lacks '$want': $(excerpt "$TMP/cmim/err")"
  elif [[ -e $out ]]; then
    fail "$c" "a GDS was written"
  else
    pass "$c refused ($want)"
  fi
done

# ---------------------------------------------------------------- same GDS as a cell
# Each tests/cases/synth_same/*.sp names on its first line "* same as: cells/X.sp"
# and must give that cell's GDS byte for byte (net names fold case, say).
same_cases=(tests/cases/synth_same/*.sp)
[[ ${#same_cases[@]} -eq 0 ]] && fail "tests/cases/synth_same" "no case files"
for c in "${same_cases[@]}"; do
  if ! have_bexlay; then no_bexlay "$c"; continue; fi
  ref=$(sed -n '1s/^\* same as: //p' "$c")
  if [[ -z $ref || ! -f $ref ]]; then fail "$c" "first line names no cell netlist ('* same as: cells/X.sp')"; continue; fi
  mkdir -p "$TMP/same"
  synth "$ref" "$TMP/same/ref.gds" "$TMP/same/ref.err"; rc_r=$?
  synth "$c" "$TMP/same/case.gds" "$TMP/same/case.err"; rc_c=$?
  if [[ $rc_r -ne 0 ]]; then
    fail "$c" "synth of $ref exit $rc_r: $(excerpt "$TMP/same/ref.err")"
  elif [[ $rc_c -ne 0 ]]; then
    fail "$c" "exit $rc_c: $(excerpt "$TMP/same/case.err")"
  elif ! cmp -s "$TMP/same/ref.gds" "$TMP/same/case.gds"; then
    fail "$c" "GDS differs from that of $ref"
  else
    pass "$c gives the GDS of $ref"
  fi
done

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
