#!/usr/bin/env bash
# scripts/spice_statements.py, the SPICE statement splitter that
# scripts/export_pcells.py (inside KLayout) and scripts/synth_lvs.py share:
#   - tests/cases/spice_statements/joined.sp: '+' lines continue across a
#     comment line, '$' ends a line, "w = 0.5u", "l= 2u" and "b =0" are one
#     word each, with the physical line of their first part; the next
#     statement starts afresh
#   - tests/cases/spice_statements/orphan_plus.sp: a '+' line with no
#     statement before it raises, naming line 2; export_pcells.py, run in
#     KLayout through scripts/klayout_run.sh, refuses that netlist with the
#     same words and writes no variant
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/spice_statements
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_spice_statements.XXXXXX") || { echo "FAIL setup: no temporary folder"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT

got=$(cd "$ROOT/scripts" && python3 -c '
import sys
from spice_statements import statements
print(statements(open(sys.argv[1]).read()))' "$CASES/joined.sp" 2>&1)
want="[[('XR1', 2), ('A', 2), ('B', 2), ('VEE', 4), ('rppd', 4), ('w=0.5u', 4), ('l=2u', 5), ('b=0', 5)], [('XQ1', 6), ('C', 6), ('B', 6), ('E', 6), ('VEE', 6), ('npn13G2', 6), ('Nx=1', 6)]]"
if [[ $got == "$want" ]]; then pass "continuations, comments and key = value"; else fail "continuations, comments and key = value" "got $got"; fi

got=$(cd "$ROOT/scripts" && python3 -c '
import sys
from spice_statements import statements
try:
    statements(open(sys.argv[1]).read())
except ValueError as e:
    print("raised:", e)
else:
    print("no error")' "$CASES/orphan_plus.sp" 2>&1)
if [[ $got == "raised: line 2: '+' with no statement to continue" ]]; then pass "an orphan '+' line raises"; else fail "an orphan '+' line raises" "got $got"; fi

out=$TMP/pcells
mkdir -p "$out"
if KLAYOUT=${KLAYOUT:-klayout} bash "$ROOT/scripts/klayout_run.sh" "$out" -zz -r "$ROOT/scripts/export_pcells.py" \
     -rd out="$out" -rd netlists="$CASES/orphan_plus.sp" >"$TMP/export.log" 2>&1; then
  fail "export_pcells refuses an orphan '+' line" "it exited 0"
elif ! grep -q "orphan_plus.sp: line 2: '+' with no statement to continue" "$TMP/export.log"; then
  fail "export_pcells refuses an orphan '+' line" "no message naming line 2: $(tail -n 2 "$TMP/export.log")"
elif ls "$out"/*.gds >/dev/null 2>&1; then
  fail "export_pcells refuses an orphan '+' line" "a variant was written"
else
  pass "export_pcells refuses an orphan '+' line"
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
