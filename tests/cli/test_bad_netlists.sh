#!/usr/bin/env bash
# Every bad netlist in tests/cases/netlist/ (the reader's cases) and
# tests/cases/synth/ (synth's own refusals) must make `bexlay synth` fail
# cleanly: non-zero exit (not a crash), a "FILE:LINE: message" on stderr
# naming the case file and carrying the case's expected fragment, and no GDS.
#
# Each bad case file starts with
#   * expect: <fragment of the error message>
#   * line: <line the message must name>          (optional)
# Files named good_*.sp are skipped. One extra case runs synth on a
# nonexistent netlist.
#
# Usage: BEXLAY=/path/to/bexlay tests/cli/test_bad_netlists.sh
# Prints one line per case and a last line "N passed, M failed"; exits 1 if
# any case failed.
set -u

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
BEXLAY=${BEXLAY:-$ROOT/build/bexlay}
RULES=rules/sg13g2.json
FRAME=frames/tall.json
TIMEOUT_S=60

TMP=$(mktemp -d "${TMPDIR:-/tmp}/bad_netlists.XXXXXX") || { echo "cannot make a temporary directory"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT

cd "$ROOT" || exit 1

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# run_case NAME NETLIST FRAGMENT LINE
# LINE may be empty; then only "NETLIST:" is required on stderr.
run_case() {
  local name=$1 netlist=$2 fragment=$3 line=$4
  local out=$TMP/out.gds err=$TMP/stderr rc
  rm -f "$out" "$err"
  if [[ ! -x $BEXLAY ]]; then
    fail "$name" "bexlay binary not found or not executable: $BEXLAY"
    return
  fi
  local run=("$BEXLAY" synth "$netlist" --rules "$RULES" --frame "$FRAME" --out "$out")
  command -v timeout >/dev/null 2>&1 && run=(timeout "$TIMEOUT_S" "${run[@]}")
  # The subshell keeps bash's own "Segmentation fault" report off the output.
  ("${run[@]}" >/dev/null 2>"$err" </dev/null; exit $?) 2>/dev/null
  rc=$?
  local prefix="$netlist:"
  [[ -n $line ]] && prefix="$netlist:$line:"
  if [[ $rc -eq 0 ]]; then
    fail "$name" "exit status 0, expected an error"
  elif [[ $rc -eq 124 ]]; then
    fail "$name" "timed out after ${TIMEOUT_S} s"
  elif [[ $rc -ge 125 ]]; then
    fail "$name" "exit status $rc (crash, signal or exec failure)"
  elif ! grep -qF -- "$prefix" "$err"; then
    fail "$name" "stderr lacks '$prefix': $(head -c 300 "$err" | tr '\n' ' ')"
  elif ! grep -qF -- "$fragment" "$err"; then
    fail "$name" "stderr lacks '$fragment': $(head -c 300 "$err" | tr '\n' ' ')"
  elif [[ -e $out ]]; then
    fail "$name" "$out left behind"
  else
    pass "$name"
  fi
}

shopt -s nullglob
cases=(tests/cases/netlist/*.sp tests/cases/synth/*.sp)
for dir in tests/cases/netlist tests/cases/synth; do
  files=("$dir"/*.sp)
  [[ ${#files[@]} -eq 0 ]] && fail "$dir" "no case files"
done
for c in "${cases[@]}"; do
  base=$(basename "$c")
  [[ $base == good_* ]] && continue
  first=$(sed -n '1p' "$c")
  second=$(sed -n '2p' "$c")
  if [[ $first != "* expect: "?* ]]; then
    fail "$c" "first line is not '* expect: <fragment>'"
    continue
  fi
  fragment=${first#"* expect: "}
  fragment=${fragment%$'\r'}
  line=
  if [[ $second == "* line: "* ]]; then
    line=${second#"* line: "}
    line=${line%$'\r'}
    if [[ ! $line =~ ^[1-9][0-9]*$ ]]; then
      fail "$c" "second line '* line: $line' is not a line number"
      continue
    fi
  fi
  run_case "$c" "$c" "$fragment" "$line"
done

# A netlist that does not exist.
run_case "nonexistent input" "$TMP/no_such_netlist.sp" "cannot open netlist" ""

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
