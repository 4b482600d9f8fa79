#!/usr/bin/env bash
# KLayout runs through scripts/klayout_run.sh, each with its own TMPDIR:
#   - scripts/klayout_run.sh without RUN_DIR, with a missing kit ($TMP/nokit)
#     or a missing klayout fails with a message
#   - KLayout inside it sees TMPDIR in RUN_DIR, KLAYOUT_PATH of the kit and
#     the library SG13_dev (tests/cases/klayout/print_env.py); the temporary
#     folder is gone afterwards
#   - KLayout's exit status passes through (export_pcells.py of an unknown
#     device, 'nokit', exits 1)
#   - parallel exports: four scripts/export_pcells.py runs of npn13G2 Nx=1
#     started at once into four folders, five rounds (20 exports). Each must
#     exit 0, write npn13G2_Nx=1.gds holding the cell npn13G2_Nx1, and leave
#     no temporary folder. Without their own TMPDIR such runs collide
#     ("FileNotFoundError: .../via_stack_code_pre.py", then "PCell library
#     SG13_dev not found"): the kit's PCell library writes fixed-name files
#     into the temporary folder at start-up and deletes them.
# The run time is printed before the last line; it never fails a case.
#
# Usage: bash tests/cli/test_klayout_parallel.sh   (from the repo root)
# Needs klayout and the kit ($PDK_ROOT, default /opt/pdk). Prints one line per
# case and a last line "N passed, M failed"; exits 1 if any case failed. A
# missing klayout or kit fails the cases; nothing is skipped.
set -u

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
ROUNDS=5
AT_ONCE=4
VARIANT=npn13G2_Nx=1
VARIANT_CELL=npn13G2_Nx1
start=$SECONDS

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_klayout_parallel.XXXXXX") || { echo "cannot make a temporary directory"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT

cd "$ROOT" || { echo "cannot cd to $ROOT"; echo "0 passed, 1 failed"; exit 1; }

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
excerpt() { tail -c 400 "$1" | tr '\n' ' '; }
# leftover RUN_DIR: names the temporary folders klayout_run.sh left in RUN_DIR
leftover() { (shopt -s nullglob; cd "$1" 2>/dev/null && echo tmp.*); }
RUN="bash scripts/klayout_run.sh"

# ---------------------------------------------------------------- bad calls
# bad_call NAME WANT_IN_STDERR ENV... -- ARGS...: must exit 2 with WANT in stderr.
bad_call() {
  local name=$1 want=$2 rc
  shift 2
  local envs=()
  while [[ $# -gt 0 && $1 != -- ]]; do envs+=("$1"); shift; done
  shift
  env "${envs[@]}" $RUN "$@" >"$TMP/bad.out" 2>"$TMP/bad.err" </dev/null
  rc=$?
  if [[ $rc -ne 2 ]]; then
    fail "$name" "exit $rc, expected 2: $(excerpt "$TMP/bad.err")"
  elif ! grep -qF -- "$want" "$TMP/bad.err"; then
    fail "$name" "stderr lacks '$want': $(excerpt "$TMP/bad.err")"
  else
    pass "$name"
  fi
}
bad_call "klayout_run.sh without RUN_DIR fails" "usage: klayout_run.sh RUN_DIR" --
bad_call "klayout_run.sh with an empty RUN_DIR fails" "usage: klayout_run.sh RUN_DIR" -- ""
bad_call "klayout_run.sh with a missing kit fails" "$TMP/nokit/ihp-sg13g2/libs.tech/klayout" \
  PDK_ROOT="$TMP/nokit" -- "$TMP/nokit_run" -zz -r tests/cases/klayout/print_env.py
bad_call "klayout_run.sh with a missing klayout fails" "klayout not found: $TMP/noklayout" \
  KLAYOUT="$TMP/noklayout" -- "$TMP/noklayout_run" -zz -r tests/cases/klayout/print_env.py

# ---------------------------------------------------------------- environment
name="KLayout in klayout_run.sh sees TMPDIR in RUN_DIR, the kit's KLAYOUT_PATH and SG13_dev"
dir=$TMP/env
$RUN "$dir" -zz -r tests/cases/klayout/print_env.py >"$TMP/env.out" 2>&1 </dev/null
rc=$?
dir_abs=$(cd "$dir" 2>/dev/null && pwd)
seen_tmp=$(awk '$1 == "tmpdir" {print $2}' "$TMP/env.out")
seen_path=$(awk '$1 == "klayout_path" {print $2}' "$TMP/env.out")
if [[ $rc -ne 0 ]]; then
  fail "$name" "exit $rc: $(excerpt "$TMP/env.out")"
elif [[ -z $dir_abs || $seen_tmp != "$dir_abs"/tmp.* ]]; then
  fail "$name" "temporary folder '$seen_tmp' is not $dir/tmp.*"
elif [[ $seen_path != "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" ]]; then
  fail "$name" "KLAYOUT_PATH '$seen_path'"
elif ! grep -qx "sg13_dev loaded" "$TMP/env.out"; then
  fail "$name" "SG13_dev not loaded: $(excerpt "$TMP/env.out")"
elif [[ -e $seen_tmp ]]; then
  fail "$name" "temporary folder $seen_tmp left behind"
else
  pass "$name"
fi

name="KLayout's exit status passes through klayout_run.sh (export of 'nokit' exits 1)"
dir=$TMP/status
$RUN "$dir" -zz -r scripts/export_pcells.py -rd out="$dir" -rd variants="nokit:x=1" >"$TMP/status.out" 2>&1 </dev/null
rc=$?
if [[ $rc -ne 1 ]]; then
  fail "$name" "exit $rc, expected 1: $(excerpt "$TMP/status.out")"
elif ! grep -qF "unknown PCell device 'nokit'" "$TMP/status.out"; then
  fail "$name" "output lacks the export's message: $(excerpt "$TMP/status.out")"
elif [[ -n $(leftover "$dir") ]]; then
  fail "$name" "temporary folder left behind: $(leftover "$dir")"
else
  pass "$name"
fi

# ---------------------------------------------------------------- parallel exports
for ((round = 1; round <= ROUNDS; round++)); do
  pids=()
  for ((i = 1; i <= AT_ONCE; i++)); do
    dir=$TMP/par/r$round/e$i
    mkdir -p "$dir"
    $RUN "$dir" -zz -r scripts/export_pcells.py -rd out="$dir" -rd variants="npn13G2:Nx=1" \
      >"$dir/export.log" 2>&1 </dev/null &
    pids+=($!)
  done
  for ((i = 1; i <= AT_ONCE; i++)); do
    wait "${pids[i - 1]}"
    rcs[i]=$?
  done
  for ((i = 1; i <= AT_ONCE; i++)); do
    dir=$TMP/par/r$round/e$i
    name="round $round export $i of $AT_ONCE at once writes $VARIANT.gds"
    if [[ ${rcs[i]} -ne 0 ]]; then
      fail "$name" "exit ${rcs[i]}: $(excerpt "$dir/export.log")"
    elif [[ ! -s $dir/$VARIANT.gds ]]; then
      fail "$name" "no $VARIANT.gds: $(excerpt "$dir/export.log")"
    elif ! grep -qaF "$VARIANT_CELL" "$dir/$VARIANT.gds"; then
      fail "$name" "$VARIANT.gds holds no cell named $VARIANT_CELL"
    elif [[ -n $(leftover "$dir") ]]; then
      fail "$name" "temporary folder left behind: $(leftover "$dir")"
    else
      pass "$name"
    fi
  done
done

echo "time: $((SECONDS - start)) s for $((ROUNDS * AT_ONCE)) parallel exports and the wrapper cases"
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
