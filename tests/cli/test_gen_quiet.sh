#!/usr/bin/env bash
# benches/quiet.sp is scripts/gen_quiet.py's output with its defaults; the
# generator's PRBS7 has period 127 with 64 ones, and B is A 64 bits later.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_gen_quiet.XXXXXX") || exit 1
trap 'rm -rf "$TMP"' EXIT
python3 "$ROOT/scripts/gen_quiet.py" --out "$TMP/quiet.sp" && cmp -s "$TMP/quiet.sp" "$ROOT/benches/quiet.sp" \
  && pass "benches/quiet.sp equals gen_quiet.py's output" \
  || fail "benches/quiet.sp equals gen_quiet.py's output" "$(diff "$TMP/quiet.sp" "$ROOT/benches/quiet.sp" | head -5)"
python3 - "$ROOT/scripts" <<'PY' && pass "PRBS7 period, weight, B's shift" || fail "PRBS7 period, weight, B's shift" "see above"
import sys
sys.path.insert(0, sys.argv[1])
import gen_quiet as g
p = g.prbs7(3 * 127)
assert p[:127] == p[127:254] == p[254:], "period is not 127"
assert all(p[k:k + 127] != p[:127] for k in range(1, 127)), "a shorter period"
assert sum(p[:127]) == 64, "not 64 ones in a period"
a, b = g.stream(0), g.stream(64)
assert len(a) == len(b) == 254
assert all(b[k] == a[(k + 64) % 127] for k in range(254)), "B is not A 64 bits later"
PY
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
