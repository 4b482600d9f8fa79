#!/usr/bin/env bash
# scripts/headroom_post.py (the post of signoff's bench headroom) on runs of
# the decks in tests/cases/headroom, made here by plain ngspice with the
# kit's models (a run folder each, with the kit's .spiceinit, PDK=ihp-sg13g2,
# one thread):
#   - hbt2.sp, two npn13G2 at set terminal voltages: the largest vbc and vce
#     picked with device 1 larger in both, then device 2 larger in both;
#     a case just past each locked limit (vbc 0.405 V, vce 1.405 V: the post
#     prints the figure past the limit, signoff judges it); all junctions
#     reverse biased (negative vbc printed as it is, both orders)
#   - nohbt.sp (no npn13G2) fails, never prints 0
#   - a missing run folder, listing, raw file or configuration fails; a
#     garbled raw file (cut short, cut inside a value, a value not a number,
#     not ASCII) or
#     listing (no .end card, a line that is no card) fails; a device whose
#     node has no voltage fails; a cell of [library] cells without an
#     instance in the deck fails; benches/headroom.sp instantiates bias,
#     ringend, selbuf, cmux2_x1, trid_x1 and busload (a list with selbuf_s1, not built, fails)
#   - the CML pair (cml_pair_tt.sp, cml_pair_ss_hot.sp) against the hand
#     figures of cml_pair.inc, within 5 mV, with VBE from vbe_*.sp
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/headroom
POST=$ROOT/scripts/headroom_post.py
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
SPICEINIT=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
finish() { echo "$passed passed, $failed failed"; [[ $failed -eq 0 ]]; exit $?; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_headroom_post.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT
command -v ngspice >/dev/null || { fail setup "no ngspice on PATH"; finish; }
[[ -f $SPICEINIT ]] || { fail setup "no kit .spiceinit at $SPICEINIT"; finish; }
cd "$ROOT" || { fail setup "cannot enter $ROOT"; finish; }

# sim RUN DECK: run DECK by plain ngspice in the folder $TMP/RUN
sim() {
  local run=$TMP/$1
  rm -rf "$run" && mkdir -p "$run" && cp "$SPICEINIT" "$run/"
  if ! (cd "$run" && PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT OMP_NUM_THREADS=1 ngspice -b "$2" >ngspice.out 2>&1); then
    fail "$1" "ngspice exited non-zero: $(grep -i error "$run/ngspice.out" | head -2)"
    return 1
  fi
  if grep -qiE "^\s*error|simulation\(s\) aborted" "$run/ngspice.out"; then
    fail "$1" "ngspice: $(grep -iE "^\s*error|aborted" "$run/ngspice.out" | head -2)"
    return 1
  fi
}
# set_run RUN "vc1=.. vb1=.. ve1=.. vc2=.. vb2=..": hbt2.sp with these voltages (Q2's emitter is node 0)
set_run() {
  mkdir -p "$TMP/decks"
  sed "s/^\.param vc1=.*/.param $2/" "$CASES/hbt2.sp" >"$TMP/decks/$1.sp"
  grep -q "^\.param $2\$" "$TMP/decks/$1.sp" || { fail "$1" "could not set the voltages in the deck copy"; return 1; }
  sim "$1" "$TMP/decks/$1.sp"
}
# post RUN [CONFIG] [more arguments]: run the post on $TMP/RUN; status in $st, output in $TMP/out.txt
post() {
  local run=$1 config=${2:-$CASES/hbt2.toml}
  shift; shift
  python3 "$POST" --dir "$TMP/$run" --config "$config" "$@" >"$TMP/out.txt" 2>&1
  st=$?
}
# figure NAME: the number printed as "NAME = X", or nothing
figure() { sed -n "s/^$1 = \([^ ]*\)\$/\1/p" "$TMP/out.txt"; }
# expect_figures CASE VBC VCE TOL: the post passes and prints both figures within TOL
expect_figures() {
  if [[ $st -ne 0 ]]; then fail "$1" "exit status $st: $(tail -c 300 "$TMP/out.txt")"; return; fi
  local vbc vce
  vbc=$(figure vbc_fwd_max); vce=$(figure vce_max)
  if [[ $(grep -c "^vbc_fwd_max = " "$TMP/out.txt") -ne 1 || $(grep -c "^vce_max = " "$TMP/out.txt") -ne 1 ]]; then
    fail "$1" "want one vbc_fwd_max and one vce_max line: $(tail -c 300 "$TMP/out.txt")"
  elif python3 -c "import sys; g=[float(sys.argv[i]) for i in (1,2)]; w=[float(sys.argv[i]) for i in (3,4)]; t=float(sys.argv[5]); sys.exit(0 if all(abs(a-b)<=t for a,b in zip(g,w)) else 1)" "$vbc" "$vce" "$2" "$3" "$4" 2>/dev/null; then
    pass "$1 (vbc_fwd_max = $vbc, vce_max = $vce)"
  else
    fail "$1" "vbc_fwd_max = '$vbc' (want $2), vce_max = '$vce' (want $3), within $4"
  fi
}
# expect_fail CASE FRAGMENT: the post exits 1, prints FRAGMENT and no figure
expect_fail() {
  if [[ $st -ne 1 ]]; then
    fail "$1" "exit status $st, want 1: $(tail -c 300 "$TMP/out.txt")"
  elif ! grep -qF -- "$2" "$TMP/out.txt"; then
    fail "$1" "output lacks '$2': $(tail -c 300 "$TMP/out.txt")"
  elif grep -qE "^(vbc_fwd_max|vce_max) *=" "$TMP/out.txt"; then
    fail "$1" "printed a figure although it failed"
  else
    pass "$1"
  fi
}
# device_line CASE PATH VBC VCE: the per-device line of PATH holds these figures
device_line() {
  if grep -qF "npn13G2 $2: vbc $3 V, vce $4 V (" "$TMP/out.txt"; then pass "$1"
  else fail "$1" "no line 'npn13G2 $2: vbc $3 V, vce $4 V': $(grep "^npn13G2 $2:" "$TMP/out.txt")"; fi
}

# Device 1 larger in both figures (vbc 0.25 > 0.20 V, vce 0.55 > 0.50 V), then device 2.
if set_run dev1_larger "vc1=0.55 vb1=0.80 ve1=0 vc2=0.50 vb2=0.70"; then
  post dev1_larger; expect_figures "largest picked, device 1 larger" 0.25 0.55 1e-6
  device_line "one line per device, device 1" xdut.xq1 0.250000 0.550000
  device_line "one line per device, device 2" xdut.xq2 0.200000 0.500000
  grep -qF "npn13G2 xdut.xq2: vbc 0.200000 V, vce 0.500000 V (c c2 0.500000 V, b b2 0.700000 V, e 0 0.000000 V)" "$TMP/out.txt" \
    && pass "node 0 read as 0 V" || fail "node 0 read as 0 V" "$(grep "xdut.xq2:" "$TMP/out.txt")"
  grep -q "largest vbc at xdut.xq1, largest vce at xdut.xq1, of 2 npn13G2" "$TMP/out.txt" \
    && pass "worst devices named" || fail "worst devices named" "$(grep largest "$TMP/out.txt")"
  (cd "$ROOT" && SIGNOFF_DIR=$TMP/dev1_larger python3 "$POST" --config "$CASES/hbt2.toml" >"$TMP/out.txt" 2>&1); st=$?
  expect_figures "run folder from \$SIGNOFF_DIR" 0.25 0.55 1e-6
fi
if set_run dev2_larger "vc1=0.50 vb1=0.70 ve1=0 vc2=0.55 vb2=0.80"; then
  post dev2_larger; expect_figures "largest picked, device 2 larger" 0.25 0.55 1e-6
fi
# Just past each locked limit: vbc 0.405 V (max 0.40), vce 1.405 V (max 1.4).
if set_run past_limits "vc1=0.795 vb1=1.2 ve1=0.4 vc2=1.405 vb2=0.7"; then
  post past_limits; expect_figures "just past both limits" 0.405 1.405 1e-6
  python3 -c "import sys; sys.exit(0 if float(sys.argv[1]) > 0.40 and float(sys.argv[2]) > 1.4 else 1)" \
    "$(figure vbc_fwd_max)" "$(figure vce_max)" 2>/dev/null \
    && pass "printed figures lie past 0.40 V and 1.4 V" || fail "printed figures lie past 0.40 V and 1.4 V" "$(tail -2 "$TMP/out.txt")"
fi
# Every base-collector junction reverse biased: the max of two negative numbers, both orders.
if set_run reverse_a "vc1=1.0 vb1=0.7 ve1=0 vc2=0.8 vb2=0.7"; then
  post reverse_a; expect_figures "negative vbc as it is, device 2 larger" -0.1 1.0 1e-6
fi
if set_run reverse_b "vc1=0.8 vb1=0.7 ve1=0 vc2=1.0 vb2=0.7"; then
  post reverse_b; expect_figures "negative vbc as it is, device 1 larger" -0.1 1.0 1e-6
fi

# No HBT in the circuit.
if sim nohbt "$CASES/nohbt.sp"; then
  post nohbt "$CASES/nohbt.toml"; expect_fail "no npn13G2 fails" "no npn13G2 in the circuit"
fi

# Missing and garbled inputs, each on a copy of a good run.
good=dev1_larger
copy() { rm -rf "$TMP/$1" && cp -r "$TMP/$good" "$TMP/$1"; }
if [[ -f $TMP/$good/headroom_op.raw && -f $TMP/$good/headroom_list.txt ]]; then
  post no_such_folder; expect_fail "missing run folder fails" "no run folder"
  copy no_raw; rm "$TMP/no_raw/headroom_op.raw"
  post no_raw; expect_fail "missing raw file fails" "no raw file"
  copy no_list; rm "$TMP/no_list/headroom_list.txt"
  post no_list; expect_fail "missing listing fails" "no listing"
  post "$good" "$TMP/no_such.toml"; expect_fail "missing configuration fails" "no configuration"
  copy raw_cut; head -c 900 "$TMP/$good/headroom_op.raw" >"$TMP/raw_cut/headroom_op.raw"
  post raw_cut; expect_fail "raw file cut short fails" "headroom_op.raw"
  copy raw_nan  # the second value after "Values:" becomes 1.2.3
  awk 'f == 1 && /^\t/ { print "\t1.2.3"; f = 2; next } /^Values:$/ { f = 1 } { print }' \
    "$TMP/$good/headroom_op.raw" >"$TMP/raw_nan/headroom_op.raw"
  post raw_nan; expect_fail "raw value not a number fails" "not a number"
  copy raw_cut_value  # the last value loses its last two characters
  python3 -c "import sys; t = open(sys.argv[1]).read().rstrip(); open(sys.argv[1], 'w').write(t[:-2] + '\n')" "$TMP/raw_cut_value/headroom_op.raw"
  post raw_cut_value; expect_fail "raw file cut inside its last value fails" "not a number as ngspice writes it"
  copy raw_binary; sed -i 's/^Values:$/Binary:/' "$TMP/raw_binary/headroom_op.raw"
  post raw_binary; expect_fail "raw file not ASCII fails" "not an ASCII raw file"
  copy list_cut; sed -i '/: \.end$/d' "$TMP/list_cut/headroom_list.txt"
  post list_cut; expect_fail "listing without its .end card fails" "does not end with the .end card"
  copy list_junk; sed -i '3i garbled text' "$TMP/list_junk/headroom_list.txt"
  post list_junk; expect_fail "listing line that is no card fails" "is not a listing card"
  copy no_voltage; sed -i 's/^\(.*: q\.xdut\.xq1\.qnpn13g2\) c1 /\1 nosuchnode /' "$TMP/no_voltage/headroom_list.txt"
  grep -q "nosuchnode" "$TMP/no_voltage/headroom_list.txt" || fail "node without voltage fails" "could not rename the node in the listing copy"
  post no_voltage; expect_fail "node without voltage fails" "collector node nosuchnode has no voltage"
  printf '[library]\ncells = ["hbt2", "bias"]\n\n[[bench]]\nname = "headroom"\ndeck = "%s"\n' "$CASES/hbt2.sp" >"$TMP/more_cells.toml"
  post "$good" "$TMP/more_cells.toml"; expect_fail "cell without an instance in the deck fails" "cell bias of [library] cells"
  # The project's deck (benches/headroom.sp) holds every built cell.
  printf '[library]\ncells = ["bias", "ringend", "selbuf", "cmux2_x1", "trid_x1", "busload"]\n\n[[bench]]\nname = "headroom"\ndeck = "benches/headroom.sp"\n' >"$TMP/project_cells.toml"
  post "$good" "$TMP/project_cells.toml"; expect_figures "benches/headroom.sp instantiates bias, ringend, selbuf, cmux2_x1, trid_x1 and busload" 0.25 0.55 1e-6
  # selbuf_s1: a cell of the plan not built yet, so not in the deck.
  printf '[library]\ncells = ["bias", "ringend", "selbuf", "cmux2_x1", "trid_x1", "busload", "selbuf_s1"]\n\n[[bench]]\nname = "headroom"\ndeck = "benches/headroom.sp"\n' >"$TMP/project_s1.toml"
  post "$good" "$TMP/project_s1.toml"; expect_fail "benches/headroom.sp without selbuf_s1 fails for a list with selbuf_s1" "cell selbuf_s1 of [library] cells"
else
  fail "missing and garbled inputs" "no good run to copy ($TMP/$good)"
fi

# The CML pair against its hand figures (cml_pair.inc), at tt and ss_hot.
# corner VCC: hand I R = 300 uA x R; VBE from the lone device.
hand_ir() {  # CORNER: 300 uA x the kit's rppd, w = 0.5 um, l = 1.7 um, b = 0
  python3 -c "import sys
rsh, dt = {'tt': (260.0, 0.0), 'ss_hot': (286.0, 98.0)}[sys.argv[1]]
r = 2 * 70 * (1 - 950e-6 * dt) + rsh * 1.7 / 0.512 * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
print(f'{300e-6 * r:.6f}')" "$1"
}
for corner in tt ss_hot; do
  sim "vbe_$corner" "$CASES/vbe_$corner.sp" || continue
  vbe=$(sed -n 's/^vbe = \([^ ]*\)$/\1/p' "$TMP/vbe_$corner/ngspice.out")
  if [[ -z $vbe ]]; then fail "cml pair $corner" "the lone device printed no vbe"; continue; fi
  ir=$(hand_ir "$corner")
  grep -q "vir=$ir\b" "$CASES/vbe_$corner.sp" || fail "cml pair $corner" "vbe_$corner.sp's vir is not the hand I R $ir"
  sim "cml_$corner" "$CASES/cml_pair_$corner.sp" || continue
  post "cml_$corner"
  hand_vbc=$ir
  hand_vce=$(python3 -c "print(f'{float(\"$vbe\"):.6f}')")
  expect_figures "cml pair $corner against hand (I R = $hand_vbc V, VBE = $hand_vce V)" "$hand_vbc" "$hand_vce" 0.005
  # Q1 (on): vce = VBE - I R; Q2 (off): vbc = -0.4 V.
  q1=$(sed -n 's/^npn13G2 xpair\.xq1: vbc [^ ]* V, vce \([^ ]*\) V .*/\1/p' "$TMP/out.txt")
  q2=$(sed -n 's/^npn13G2 xpair\.xq2: vbc \([^ ]*\) V, .*/\1/p' "$TMP/out.txt")
  if python3 -c "import sys; a,b,c,d=map(float,sys.argv[1:]); sys.exit(0 if abs(a-(c-d))<=0.005 and abs(b+0.4)<=0.005 else 1)" "$q1" "$q2" "$vbe" "$ir" 2>/dev/null; then
    pass "cml pair $corner per device (Q1 vce = $q1 V, Q2 vbc = $q2 V)"
  else
    fail "cml pair $corner per device" "Q1 vce '$q1' (want VBE - I R), Q2 vbc '$q2' (want -0.4)"
  fi
done

finish
