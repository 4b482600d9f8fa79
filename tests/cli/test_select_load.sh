#!/usr/bin/env bash
# Tests of scripts/select_load.py: its measurement, its check mode and the limit strip.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/select_load
SCRIPT=$ROOT/scripts/select_load.py
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_select_load.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
cd "$ROOT" || { echo "cannot cd to $ROOT"; echo "0 passed, 1 failed"; exit 1; }
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# measured NAME CONFIG EXTRACTED WANT...: a run on the made-up cell nokit
# (its *.PININFO in tests/cases/select_load/cells, hence run from there);
# each WANT is KEY=fF, KEY a path into the file (cells.nokit.S0_ff), within
# TOL % (0.5 unless set).
measured() {
  local name=$1 config=$2 extracted=$3; shift 3
  (cd "$CASES" && python3 "$SCRIPT" --config "$config" --extracted "$extracted" --out "$TMP/$name.json" \
    --limit-strip "nokit nokit" --run "$TMP/run_$name" -j 2) >"$TMP/$name.log" 2>&1
  local rc=$?
  if [[ $rc -ne 0 ]]; then fail "$name" "exit $rc: $(tail -c 300 "$TMP/$name.log")"; return; fi
  local why
  if ! why=$(python3 - "$TMP/$name.json" "${TOL:-0.5}" "$@" <<'EOF'
import json, sys
data = json.load(open(sys.argv[1]))
tol = float(sys.argv[2])
for want in sys.argv[3:]:
    key, value = want.split("=")
    found = data
    for part in key.split("."):
        found = found[part]
    if abs(found - float(value)) > tol / 100 * float(value):
        print(f"{key} is {found}, want {value} within {tol} %")
        sys.exit(1)
EOF
  ); then fail "$name" "$why"; return; fi
  pass "$name"
}

# refused NAME FRAGMENT COMMAND...: exit 1 and one line "select_load: error: ..." with FRAGMENT
refused() {
  local name=$1 frag=$2; shift 2
  "$@" >"$TMP/$name.log" 2>&1
  local rc=$?
  local lines
  lines=$(wc -l <"$TMP/$name.log")
  if [[ $rc -ne 1 ]]; then fail "$name" "exit $rc, expected 1: $(tail -c 300 "$TMP/$name.log")"
  elif [[ $lines -ne 1 ]] || ! grep -q '^select_load: error: ' "$TMP/$name.log"; then
    fail "$name" "not one line 'select_load: error: ...': $(head -c 300 "$TMP/$name.log")"
  elif ! grep -qF -- "$frag" "$TMP/$name.log"; then fail "$name" "no '$frag' in: $(cat "$TMP/$name.log")"
  else pass "$name"; fi
}

# the plain capacitors
measured plain nokit.toml plain cells.nokit.S0_ff=10 cells.nokit.S0_N_ff=20 \
  cells.nokit.corners.tt.S0_ff=10 cells.nokit.corners.tt.S0_N_ff=20 limit.S0_ff=20 limit.S0_N_ff=40
python3 -c "import json, sys; d = json.load(open(sys.argv[1])); sys.exit(d['cells']['nokit']['corners']['tt']['trials'] != 2)" \
  "$TMP/plain.json" 2>/dev/null && pass "plain: two trials, both edges" || fail "plain: two trials, both edges" "trials is not 2"

# the largest of two corners, in both orders: S0 is 10 fF at vdd 1.6 V, 12.5 fF at 2.0 V
measured corners corners.toml vdd cells.nokit.S0_ff=12.5 cells.nokit.corners.light.S0_ff=10 cells.nokit.corners.heavy.S0_ff=12.5
measured corners_swapped corners_swapped.toml vdd cells.nokit.S0_ff=12.5 cells.nokit.corners.light.S0_ff=10

# the largest of two edges, in both orders: 12.5 fF on the heavier edge, 7.5 fF on the other
measured rise_heavier nokit.toml rise cells.nokit.S0_ff=12.5 cells.nokit.S0_N_ff=20
measured fall_heavier nokit.toml fall cells.nokit.S0_ff=12.5 cells.nokit.S0_N_ff=20

# a failed ngspice run
refused ngspice_fails "ngspice failed" bash -c "cd '$CASES' && python3 '$SCRIPT' --config nokit.toml --extracted broken \
  --out '$TMP/broken.json' --limit-strip nokit --run '$TMP/run_broken'"

# the check mode on the measured file
if (cd "$CASES" && python3 "$SCRIPT" check --config nokit.toml --data "$TMP/plain.json" --extracted plain) >"$TMP/check_nokit.log" 2>&1 \
  && grep -q '^select_load: OK' "$TMP/check_nokit.log"; then pass "check: the measured file"
else fail "check: the measured file" "$(head -c 300 "$TMP/check_nokit.log")"; fi
refused "check: nokit's netlist changed" "nokit's netlist has changed" \
  bash -c "cd '$CASES' && python3 '$SCRIPT' check --config nokit.toml --data '$TMP/plain.json' --extracted vdd"

# the check mode on the committed file
DATA=lib/char/select_load.json
EXTRACTED=build/extracted
if python3 "$SCRIPT" check --data $DATA --extracted $EXTRACTED >"$TMP/check.log" 2>&1 && grep -q '^select_load: OK' "$TMP/check.log"; then
  pass "check: $DATA on $EXTRACTED"
else
  fail "check: $DATA on $EXTRACTED" "$(head -c 300 "$TMP/check.log")"
fi
python3 - "$DATA" "$TMP" <<'EOF'
import json, sys
data = json.load(open(sys.argv[1]))
hashed = json.loads(json.dumps(data))
hashed["netlists"]["cmux2_x1"]["sha256"] = "0" * 64
json.dump(hashed, open(f"{sys.argv[2]}/hash.json", "w"))
short = json.loads(json.dumps(data))
del short["cells"]["busload"]
json.dump(short, open(f"{sys.argv[2]}/short.json", "w"))
text = open(sys.argv[1]).read()
open(f"{sys.argv[2]}/garbled.json", "w").write(text[: len(text) // 2])
EOF
refused "check: one hash changed" "cmux2_x1's netlist has changed" python3 "$SCRIPT" check --data "$TMP/hash.json" --extracted $EXTRACTED
refused "check: a cell missing" "busload has no weight" python3 "$SCRIPT" check --data "$TMP/short.json" --extracted $EXTRACTED
refused "check: garbled JSON" "not JSON" python3 "$SCRIPT" check --data "$TMP/garbled.json" --extracted $EXTRACTED
refused "check: no file" "cannot read" python3 "$SCRIPT" check --data "$TMP/nokit.json" --extracted $EXTRACTED

# the limit strip against the library-driven strip bench
BENCH=benches/strip_lib.sp
if why=$(python3 - "$DATA" "$BENCH" <<'EOF'
import json, os, sys
sys.path.insert(0, "scripts")
import function_lib as fl
data, bench = sys.argv[1], sys.argv[2]
limit = json.load(open(data))["limit"]["strip"]
strip, depth = [], 0
for _, text in fl.cards(bench):
    words = text.split()
    key = words[0].lower()
    depth += (key == ".subckt") - (key == ".ends")
    if depth or key[0] != "x":
        continue
    words = [word for word in words if "=" not in word]
    cell, nodes = words[-1], words[1:-1]
    if not os.path.isfile(f"cells/{cell}.sp"):
        continue
    ports = [port.casefold() for port in fl.subckt(f"cells/{cell}.sp", cell)[0]]
    if "s0" not in ports or "s0_n" not in ports or len(nodes) != len(ports):
        continue
    if nodes[ports.index("s0")].casefold() == "ls0" and nodes[ports.index("s0_n")].casefold() == "ls0_n":
        strip.append(cell)
if strip != limit:
    print(f"{bench}'s X instances on LS0, LS0_N read {' '.join(strip) or 'nothing'}; {data}'s limit strip reads {' '.join(limit)}")
    sys.exit(1)
EOF
); then pass "the limit strip is benches/strip_lib.sp's strip"
else fail "the limit strip is benches/strip_lib.sp's strip" "$why"; fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
