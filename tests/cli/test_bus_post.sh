#!/usr/bin/env bash
# scripts/bus_post.py (the post of signoff's bench bus) on runs of
# tests/cases/bus_post/bus2_tran.sp, made here by plain ngspice with the
# kit's models (a run folder each, with the kit's .spiceinit, PDK=ihp-sg13g2,
# one thread). The window is 1 ns to 2 ns (--handover 1e-9 2e-9) but where
# a case says otherwise:
#   - hand_vbc_max picks the largest V(b) - V(c) inside the window: device 1
#     peaks inside it (0.25 V) and device 2 higher after it (0.35 V); then
#     device 2 inside and device 1 higher before it; a device whose own peak
#     outside the window is higher than its peak inside, against the other
#     device's peak inside (0.30 V against 0.20 V, in both orders)
#   - vbc_fwd_max and vce_max over the whole run: each device larger in one
#     figure, in both orders
#   - settle_ps: a 50 % dip of the differential that comes back into the
#     2 % band at 1.492 ns (492 ps, checked within one time step of 10 ps);
#     no dip (0.000, though the differential swings before the window); a
#     dip of 2.1 % (counts: about 309 ps) and of 1.9 % (0.000); a negative
#     differential (-0.3 V, same settle time; the lower line is BY_N); a
#     final differential of 1.1 mV is judged, of 0.9 mV fails
#   - the corner's name from --corner, from SIGNOFF_CORNER, --corner over
#     SIGNOFF_CORNER, and "(no corner given)" with neither; the run folder
#     from SIGNOFF_DIR
#   - failures (exit 1, "bus_post: error: ..." and no figure): a missing run
#     folder, raw file or listing; a window not inside the run (the default
#     4 ns to 5.9 ns in this 3 ns run, one ending past the run, one starting
#     before it), a reversed window, an empty window; no by vector, no by_n
#     vector; a final differential under 1 mV; a raw file with a garbled
#     header or cut short
# A case that fails because scripts/bus_post.py is wrong stays in as a listed
# miss (MISSES below): printed "MISS name: why", not counted as a failure; a
# listed miss that passes is a failure (the list is stale).
# Prints one line per case and a last line "N passed, M failed" (with the
# count of listed misses when there are any).
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/bus_post
POST=$ROOT/scripts/bus_post.py
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
SPICEINIT=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
MISSES=()   # names of cases that fail because of the product code
passed=0
failed=0
missed=0
listed() { local m; for m in "${MISSES[@]}"; do [[ $m == "$1" ]] && return 0; done; return 1; }
pass() {
  if listed "$1"; then failed=$((failed + 1)); echo "FAIL $1: listed as a miss but passes (take it off MISSES)"
  else passed=$((passed + 1)); echo "PASS $1"; fi
}
fail() {
  if listed "$1"; then missed=$((missed + 1)); echo "MISS $1: $2"
  else failed=$((failed + 1)); echo "FAIL $1: $2"; fi
}
finish() {
  if [[ $missed -gt 0 ]]; then echo "$passed passed, $failed failed ($missed listed misses)"
  else echo "$passed passed, $failed failed"; fi
  [[ $failed -eq 0 ]]; exit $?
}

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_bus_post.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT
command -v ngspice >/dev/null || { fail setup "no ngspice on PATH"; finish; }
[[ -f $SPICEINIT ]] || { fail setup "no kit .spiceinit at $SPICEINIT"; finish; }

# run NAME "KEY=VALUE ..." [SED-SCRIPT]: the deck with these .param values
# (and the sed script applied), run in $TMP/NAME
run() {
  local dir=$TMP/$1 pair
  rm -rf "$dir" && mkdir -p "$dir" && cp "$SPICEINIT" "$dir/" && cp "$CASES/bus2_tran.sp" "$dir/deck.sp"
  for pair in $2; do
    sed -i "s/^\.param ${pair%%=*}=.*/.param $pair/" "$dir/deck.sp"
    grep -qx "\.param $pair" "$dir/deck.sp" || { fail "$1" "could not set $pair in the deck copy"; return 1; }
  done
  if [[ -n ${3:-} ]]; then
    sed -i "$3" "$dir/deck.sp"
    cmp -s "$dir/deck.sp" "$CASES/bus2_tran.sp" && { fail "$1" "'$3' changed nothing"; return 1; }
  fi
  if ! (cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.out 2>&1) \
     || grep -qiE "^\s*error|simulation\(s\) aborted" "$dir/ngspice.out"; then
    fail "$1" "ngspice failed: $(grep -iE "error|aborted" "$dir/ngspice.out" | head -2)"
    return 1
  fi
}
WINDOW=(--handover 1e-9 2e-9)
post() { local dir=$1; shift; python3 "$POST" --dir "$TMP/$dir" "$@" >"$TMP/out.txt" 2>&1; st=$?; }
figure() { sed -n "s/^$1 = \([^ ]*\)\$/\1/p" "$TMP/out.txt"; }
check() {  # VBC VCE HAND SETTLE WANT_VBC WANT_VCE WANT_HAND SETTLE_LOW SETTLE_HIGH: volts within 10 uV, ps in [LOW, HIGH]
  python3 -c "
import sys
v = [float(x) for x in sys.argv[1:]]
ok = all(abs(v[i] - v[i + 4]) <= 1e-5 for i in range(3)) and v[7] <= v[3] <= v[8]
sys.exit(0 if ok else 1)" "$@" 2>/dev/null
}
expect_figures() {  # CASE VBC VCE HAND SETTLE_LOW SETTLE_HIGH (volts, ps)
  if [[ $st -ne 0 ]]; then fail "$1" "exit status $st: $(tail -c 300 "$TMP/out.txt")"; return; fi
  local vbc vce hand settle
  vbc=$(figure vbc_fwd_max); vce=$(figure vce_max); hand=$(figure hand_vbc_max); settle=$(figure settle_ps)
  if check "$vbc" "$vce" "$hand" "$settle" "$2" "$3" "$4" "$5" "$6"; then
    pass "$1 (vbc_fwd_max = $vbc, vce_max = $vce, hand_vbc_max = $hand, settle_ps = $settle)"
  else
    fail "$1" "vbc_fwd_max = '$vbc' (want $2), vce_max = '$vce' (want $3), hand_vbc_max = '$hand' (want $4), settle_ps = '$settle' (want $5 to $6)"
  fi
}
expect_line() {  # CASE FIXED-STRING
  grep -qF -- "$2" "$TMP/out.txt" && pass "$1" || fail "$1" "no '$2' in: $(grep -E "^(npn13G2|corner)" "$TMP/out.txt" | tr '\n' '|')"
}
expect_fail() {  # CASE FRAGMENT
  if [[ $st -ne 1 ]]; then fail "$1" "exit status $st, want 1: $(tail -c 300 "$TMP/out.txt")"
  elif ! grep -q "^bus_post: error: " "$TMP/out.txt"; then fail "$1" "no line 'bus_post: error: ...': $(tail -c 300 "$TMP/out.txt")"
  elif ! grep -qF -- "$2" "$TMP/out.txt"; then fail "$1" "output lacks '$2': $(tail -c 300 "$TMP/out.txt")"
  elif grep -qE "^(vbc_fwd_max|vce_max|hand_vbc_max|settle_ps) *=" "$TMP/out.txt"; then fail "$1" "printed a figure although it failed"
  else pass "$1"; fi
}

# Parts: a second instance under the prefix xd_ whose device 2 has its
# collector on ground (vbc 0.8 V throughout); the rest keeps its figures.
part_figures() {  # CASE REST_VBC DRV_VBC DRV_HAND
  if [[ $st -ne 0 ]]; then fail "$1" "exit status $st: $(tail -c 300 "$TMP/out.txt")"; return; fi
  local got
  got="$(figure vbc_fwd_max) $(figure drv_vbc_fwd_max) $(figure drv_hand_vbc_max)"
  if python3 -c "import sys; g=[float(x) for x in sys.argv[1].split()]; w=[float(x) for x in sys.argv[2:]]; sys.exit(0 if len(g)==3 and all(abs(a-b)<=1e-5 for a,b in zip(g,w)) else 1)" "$got" "$2" "$3" "$4" 2>/dev/null; then
    pass "$1 (rest vbc, drv vbc, drv handover vbc: $got)"
  else
    fail "$1" "rest vbc, drv vbc, drv handover vbc = '$got', want $2 $3 $4"
  fi
}
if run part_high "" 's/^Xdut c1 b1 c2 b2 hbt2$/&\nXd_dut c1 b1 0 b2 hbt2/'; then
  post part_high "${WINDOW[@]}" --part drv=xd_; part_figures "the part higher than the rest: each its own" 0.35 0.8 0.8
  post part_high "${WINDOW[@]}"; expect_figures "the same run with no part: the part's device counts" 0.8 1.20 0.8 482 492
  post part_high "${WINDOW[@]}" --part drv=xd; expect_fail "the rest empty (xdut under xd too) fails" "part rest has nothing to measure"
  post part_high "${WINDOW[@]}" --part drv=xq_; expect_fail "a part with no npn13G2 fails" "no npn13G2 under the instance prefix xq_"
fi
if run part_low "" 's/^Xdut c1 b1 c2 b2 hbt2$/Xdut c1 b1 0 b2 hbt2\nXd_dut c1 b1 c2 b2 hbt2/'; then
  post part_low "${WINDOW[@]}" --part drv=xd_; part_figures "the rest higher than the part: each its own" 0.8 0.35 0.25
fi

# The handover vbc: inside the window, not outside it; unequal in both orders.
# A dip of 50 % comes back into the band at 1.492 ns: settle_ps 482 to 492.
if run inside1 ""; then   # as committed: vbc1i 0.25 (1.61 ns), vbc2o 0.35 (2.51 ns, after); vce1 1.20, vce2 1.00
  post inside1 "${WINDOW[@]}"
  expect_figures "device 1 peaks inside the window, device 2 higher after it; device 1 larger in vce" 0.35 1.20 0.25 482 492
  expect_line "device 1: handover vbc 0.25 V at 1.61 ns" "npn13G2 xdut.xq1: vbc 0.250000 V at 1.6100 ns, vce 1.200000 V at 2.3100 ns, handover vbc 0.250000 V at 1.6100 ns"
  expect_line "device 2: vbc 0.35 V at 2.51 ns, outside the window" "npn13G2 xdut.xq2: vbc 0.350000 V at 2.5100 ns, vce 1.000000 V at 0.7100 ns, handover vbc 0.000000 V"
  expect_line "largest vbc at device 2, vce and handover vbc at device 1" "largest vbc at xdut.xq2, largest vce at xdut.xq1, largest handover vbc at xdut.xq1, of 2 npn13G2"
  expect_line "differential 0.3 V at the end, least 0.15 V (the dip); lower line BY at 1.0 V" \
    "handover 1 to 2 ns: bus differential 0.300000 V at the end, least 0.150000 V, greatest 0.300000 V; lower bus line least 1.000000 V"
fi
if run inside2 "vbc1o=0.35 vbc1i=0 vbc2i=0.25 vbc2o=0 vce1=1.00 vce2=1.20"; then
  post inside2 "${WINDOW[@]}"
  expect_figures "device 2 peaks inside the window, device 1 higher before it; device 2 larger in vce" 0.35 1.20 0.25 482 492
  expect_line "largest vbc at device 1, vce and handover vbc at device 2" "largest vbc at xdut.xq1, largest vce at xdut.xq2, largest handover vbc at xdut.xq2, of 2 npn13G2"
fi
if run own1 "vbc1o=0.38 vbc1i=0.20 vbc2i=0.30 vbc2o=0"; then
  post own1 "${WINDOW[@]}"
  expect_figures "device 1 0.38 V before and 0.20 V inside, device 2 0.30 V inside" 0.38 1.20 0.30 482 492
fi
if run own2 "vbc1o=0.38 vbc1i=0.30 vbc2i=0.20 vbc2o=0"; then
  post own2 "${WINDOW[@]}"
  expect_figures "device 1 0.38 V before and 0.30 V inside, device 2 0.20 V inside" 0.38 1.20 0.30 482 492
  expect_line "device 1: handover vbc 0.30 V at 1.61 ns, not its 0.38 V at 0.31 ns" "npn13G2 xdut.xq1: vbc 0.380000 V at 0.3100 ns, vce 1.200000 V at 2.3100 ns, handover vbc 0.300000 V at 1.6100 ns"
fi

# settle_ps: the band of 2 % of the final differential.
if run nodip "dip=0"; then
  post nodip "${WINDOW[@]}"; expect_figures "no dip in the window (a swing before it does not count): settle 0" 0.35 1.20 0.25 0 0
  grep -qx "settle_ps = 0.000" "$TMP/out.txt" && pass "no dip prints settle_ps = 0.000" || fail "no dip prints settle_ps = 0.000" "$(grep settle_ps "$TMP/out.txt")"
fi
# A dip of 2.1 % lies outside the band from 1.2952 ns to 1.3095 ns.
if run dip21 "dip=0.021"; then
  post dip21 "${WINDOW[@]}"; expect_figures "a dip of 2.1 % counts (last outside the band at 1.3095 ns)" 0.35 1.20 0.25 299.5 309.5
fi
if run dip19 "dip=0.019"; then
  post dip19 "${WINDOW[@]}"; expect_figures "a dip of 1.9 % does not count" 0.35 1.20 0.25 0 0
fi
if run negative "dfin=-0.3"; then
  post negative "${WINDOW[@]}"; expect_figures "a negative differential (-0.3 V): the band is 2 % of its size" 0.35 1.20 0.25 482 492
  expect_line "negative differential: least -0.3 V, greatest -0.15 V; lower line BY_N at 0.7 V" \
    "bus differential -0.300000 V at the end, least -0.300000 V, greatest -0.150000 V; lower bus line least 0.700000 V"
fi
if run small "dfin=0.0011"; then
  post small "${WINDOW[@]}"; expect_figures "a final differential of 1.1 mV is judged" 0.35 1.20 0.25 482 492
fi
if run tiny "dfin=0.0009"; then
  post tiny "${WINDOW[@]}"; expect_fail "a final differential of 0.9 mV fails" "is 0.900 mV: no data to settle to"
fi

# The corner's name and the run folder from the environment.
if [[ -f $TMP/inside1/bus_tran.raw ]]; then
  post inside1 "${WINDOW[@]}" --corner ff_cold
  [[ $(grep -c "^corner ff_cold: " "$TMP/out.txt") == 2 ]] && pass "the corner from --corner" || fail "the corner from --corner" "$(grep "^corner" "$TMP/out.txt")"
  SIGNOFF_CORNER=ss_hot post inside1 "${WINDOW[@]}"
  [[ $(grep -c "^corner ss_hot: " "$TMP/out.txt") == 2 ]] && pass "the corner from SIGNOFF_CORNER" || fail "the corner from SIGNOFF_CORNER" "$(grep "^corner" "$TMP/out.txt")"
  SIGNOFF_CORNER=ss_hot post inside1 "${WINDOW[@]}" --corner ff_cold
  [[ $(grep -c "^corner ff_cold: " "$TMP/out.txt") == 2 ]] && pass "--corner over SIGNOFF_CORNER" || fail "--corner over SIGNOFF_CORNER" "$(grep "^corner" "$TMP/out.txt")"
  (unset SIGNOFF_CORNER; post inside1 "${WINDOW[@]}"
   [[ $(grep -c "^corner (no corner given): " "$TMP/out.txt") == 2 ]] && exit 0; exit 1) \
    && pass "no corner given" || fail "no corner given" "$(grep "^corner" "$TMP/out.txt")"
  (unset SIGNOFF_CORNER; SIGNOFF_DIR=$TMP/inside1 python3 "$POST" "${WINDOW[@]}" >"$TMP/out.txt" 2>&1) && grep -qx "hand_vbc_max = 0.250000" "$TMP/out.txt" \
    && pass "the run folder from SIGNOFF_DIR" || fail "the run folder from SIGNOFF_DIR" "$(tail -c 300 "$TMP/out.txt")"
else
  fail "corner names" "no good run"
fi

# Missing and garbled inputs; windows that do not fit.
good=inside1
copy() { rm -rf "$TMP/$1" && cp -r "$TMP/$good" "$TMP/$1"; }
if [[ -f $TMP/$good/bus_tran.raw ]]; then
  post no_such_folder "${WINDOW[@]}"; expect_fail "missing run folder fails" "no run folder"
  copy no_raw; rm "$TMP/no_raw/bus_tran.raw"; post no_raw "${WINDOW[@]}"; expect_fail "missing raw file fails" "bus_tran.raw: no such file"
  copy no_list; rm "$TMP/no_list/bus_list.txt"; post no_list "${WINDOW[@]}"; expect_fail "missing listing fails" "no listing"
  post $good; expect_fail "the default window (4 ns to 5.9 ns) in a 3 ns run fails" "the handover window 4 to 5.9 ns is not inside the run (0 to 3 ns)"
  post $good --handover 2e-9 3.01e-9; expect_fail "a window ending past the run fails" "the handover window 2 to 3.01 ns is not inside the run"
  # written without an exponent: argparse takes -1e-11 for an option
  post $good --handover -0.00000000001 1e-9; expect_fail "a window starting before the run fails" "the handover window -0.01 to 1 ns is not inside the run"
  post $good --handover 2e-9 1e-9; expect_fail "a reversed window fails" "the handover window 2 to 1 ns is not inside the run"
  post $good --handover 1e-9 1e-9; expect_fail "an empty window fails" "the handover window 1 to 1 ns is not inside the run"
  copy garbled; python3 -c "import sys; p=sys.argv[1]; d=open(p,'rb').read(); open(p,'wb').write(d.replace(b'No. Points:', b'No. Pints:', 1))" "$TMP/garbled/bus_tran.raw"
  post garbled "${WINDOW[@]}"; expect_fail "a raw file with a garbled header fails" "No. Points"
  copy cut; size=$(stat -c %s "$TMP/$good/bus_tran.raw"); head -c $((size - 8)) "$TMP/$good/bus_tran.raw" >"$TMP/cut/bus_tran.raw"
  post cut "${WINDOW[@]}"; expect_fail "a raw file cut short by one value fails" "cut short"
else
  fail "missing and garbled inputs" "no good run to copy"
fi
if run no_by "" 's/^VBY by 0 1\.0$/VBY byx 0 1.0/'; then
  post no_by "${WINDOW[@]}"; expect_fail "no by vector fails" "has no vector of the bus line by"
fi
if run no_by_n "" 's/^VBYN by_n 0 /VBYN byx_n 0 /'; then
  post no_by_n "${WINDOW[@]}"; expect_fail "no by_n vector fails" "has no vector of the bus line by_n"
fi
finish
