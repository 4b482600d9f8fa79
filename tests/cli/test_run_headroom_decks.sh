#!/usr/bin/env bash
# scripts/run_headroom_decks.sh, the runner of the headroom decks, with a
# stand-in for ngspice that prints canned outputs (tests/cases/headroom/,
# real ngspice 45 outputs of the six decks) or altered copies of them:
#   - the canned outputs pass (exit 0), every hand calculation inside 5 mV
#   - a VBE 4.9 mV above the simulated one passes (hand - sim inside 5 mV);
#     one 5.1 mV above and one 5.1 mV below fail (outside the band)
#   - each of these fails (exit 1): a VBE row missing, a row twice, a tail
#     row missing, a field that is no number, nan in a field, a row with a
#     field too few, the header missing, the header twice, a line
#     "Error: ...", a line "Warning: singular matrix", ngspice exit status 1
#   - no ngspice: exit 2
# Needs the kit ($PDK_ROOT, default /opt/pdk; the runner copies its
# .spiceinit and hand_vbe.py reads its models). Prints one line per case and
# a last line "N passed, M failed"; exits 1 if any case failed.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/headroom
RUNNER=$ROOT/scripts/run_headroom_decks.sh
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_run_headroom.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
excerpt() { tail -c 400 "$TMP/out.txt" | tr '\n' ' '; }

# The stand-in: prints $FAKE/<deck name>.out, exits with $FAKE_RC (default 0).
cat >"$TMP/ngspice" <<'EOF'
#!/usr/bin/env bash
name=$(basename "$2" .sp)
cat "$FAKE/$name.out" || exit 99
exit "${FAKE_RC:-0}"
EOF
chmod +x "$TMP/ngspice"
export FAKE=$TMP/fake

setup() { rm -rf "$FAKE" "$TMP/run"; mkdir -p "$FAKE"; cp "$CASES"/*.out "$FAKE/"; }
run() { NGSPICE=$TMP/ngspice bash "$RUNNER" "$TMP/run" >"$TMP/out.txt" 2>&1; }
expect_status() {  # NAME STATUS FRAGMENT
  local name=$1 want=$2 fragment=$3 got
  run; got=$?
  if [[ $got -ne $want ]]; then
    fail "$name" "exit status $got, not $want: $(excerpt)"
  elif ! grep -qF -- "$fragment" "$TMP/out.txt"; then
    fail "$name" "output lacks '$fragment': $(excerpt)"
  else
    pass "$name"
  fi
}
# set_vbe DELTA_MV: the hbt_typ 27 C 300 uA row's VBE moved by DELTA_MV.
set_vbe() {
  awk -v d="$1" '$1 == "vbe" && $2 == "hbt_typ" && $3 == "27" && $4 == "300" { $6 = sprintf("%.6f", $6 + d / 1000) } { print }' \
    "$CASES/headroom_vbe_typ.out" >"$FAKE/headroom_vbe_typ.out"
}
typ=$FAKE/headroom_vbe_typ.out
ss=$FAKE/headroom_tail_ss.out

setup; expect_status "canned outputs pass" 0 "all headroom decks and hand calculations passed"
setup; set_vbe 4.9; expect_status "VBE 4.9 mV above: inside" 0 "all headroom decks and hand calculations passed"
setup; set_vbe 5.1; expect_status "VBE 5.1 mV above: outside" 1 "outside the band"
setup; set_vbe -5.1; expect_status "VBE 5.1 mV below: outside" 1 "outside the band"
setup; sed -i '/^vbe hbt_typ 27 300 /d' "$typ"; expect_status "VBE row missing" 1 "differ from the expected"
setup; sed -i '/^vbe hbt_typ 27 300 /p' "$typ"; expect_status "VBE row twice" 1 "differ from the expected"
setup; sed -i '/^tail mos_ss -40 2 /d' "$ss"; expect_status "tail row missing" 1 "differ from the expected"
setup; sed -i '/^vbe hbt_typ 27 300 /s/ 0\.6 / 0.6x /' "$typ"; expect_status "field that is no number" 1 "is no number"
setup; sed -i '/^tail mos_ss 125 1 /s/ 299\.999 / nan /' "$ss"; expect_status "nan in a field" 1 "is no number"
setup; sed -i '/^vbe hbt_typ 27 300 /s/ [^ ]*$//' "$typ"; expect_status "row with a field too few" 1 "fields, not 11"
setup; sed -i '/^vbe corner /d' "$typ"; expect_status "header missing" 1 "printed 0 times"
setup; sed -i '/^vbe corner /p' "$typ"; expect_status "header twice" 1 "printed 2 times"
setup; echo "Error: no such vector m_vbe" >>"$typ"; expect_status "a line Error:" 1 "printed an error or warning"
setup; echo "Warning: singular matrix:  check node q.xq1.qnpn13g2#baseBI" >>"$ss"; expect_status "a line Warning:" 1 "printed an error or warning"
setup; FAKE_RC=1 expect_status "ngspice exit status 1" 1 "ngspice exit status 1"
setup; rm -rf "$TMP/run"
if NGSPICE=$TMP/none bash "$RUNNER" "$TMP/run" >"$TMP/out.txt" 2>&1; then
  fail "no ngspice" "exit status 0"
elif [[ $? -ne 2 ]] || ! grep -qF "no ngspice" "$TMP/out.txt"; then
  fail "no ngspice" "$(excerpt)"
else
  pass "no ngspice: exit 2"
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
