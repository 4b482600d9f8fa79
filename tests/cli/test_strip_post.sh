#!/usr/bin/env bash
# scripts/strip_post.py (the post of signoff's bench strip) on runs of
# tests/cases/strip_post/hbt2_tran.sp, made here by plain ngspice with the
# kit's models (a run folder each, with the kit's .spiceinit, PDK=ihp-sg13g2,
# one thread):
#   - the largest vbc and vce over time picked with device 1 larger in vbc
#     and device 2 in vce, then the other way round; the time of each
#     device's peak printed (device 1's vbc peak comes before its vce peak,
#     device 2's after)
#   - a case just past each locked limit (vbc 0.405 V, vce 1.405 V: the
#     post prints the figure past the limit, signoff judges it)
#   - every junction reverse biased (negative vbc printed as it is)
#   - an ASCII raw file of the same run reads the same figures
#   - a missing run folder, listing or raw file fails; a raw file cut short
#     (binary and ASCII), with a garbled header, or holding an operating
#     point fails; a listing without its .end card fails; a device whose
#     node has no vector fails; a listing without npn13G2 fails
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/strip_post
POST=$ROOT/scripts/strip_post.py
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
SPICEINIT=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
finish() { echo "$passed passed, $failed failed"; [[ $failed -eq 0 ]]; exit $?; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_strip_post.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT
command -v ngspice >/dev/null || { fail setup "no ngspice on PATH"; finish; }
[[ -f $SPICEINIT ]] || { fail setup "no kit .spiceinit at $SPICEINIT"; finish; }

# run NAME "vbc1=.. vce1=.. vbc2=.. vce2=.. [vrest=..]" [ascii]: the deck with these peaks, in $TMP/NAME
run() {
  local dir=$TMP/$1
  rm -rf "$dir" && mkdir -p "$dir" && cp "$SPICEINIT" "$dir/"
  local params=$2
  [[ $params == *vrest=* ]] || params="$params vrest=0.8"
  sed "s/^\.param vbc1=.*/.param $params/" "$CASES/hbt2_tran.sp" >"$dir/deck.sp"
  grep -q "^\.param $params\$" "$dir/deck.sp" || { fail "$1" "could not set the peaks in the deck copy"; return 1; }
  [[ ${3:-} == ascii ]] && sed -i 's/^set filetype=binary$/set filetype=ascii/' "$dir/deck.sp"
  if ! (cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.out 2>&1) \
     || grep -qiE "^\s*error|simulation\(s\) aborted" "$dir/ngspice.out"; then
    fail "$1" "ngspice failed: $(grep -iE "error|aborted" "$dir/ngspice.out" | head -2)"
    return 1
  fi
}
post() { python3 "$POST" --dir "$TMP/$1" >"$TMP/out.txt" 2>&1; st=$?; }
figure() { sed -n "s/^$1 = \([^ ]*\)\$/\1/p" "$TMP/out.txt"; }
expect_figures() {  # CASE VBC VCE
  if [[ $st -ne 0 ]]; then fail "$1" "exit status $st: $(tail -c 300 "$TMP/out.txt")"; return; fi
  local vbc vce
  vbc=$(figure vbc_fwd_max); vce=$(figure vce_max)
  if python3 -c "import sys; sys.exit(0 if abs(float(sys.argv[1])-float(sys.argv[3]))<=1e-5 and abs(float(sys.argv[2])-float(sys.argv[4]))<=1e-5 else 1)" "$vbc" "$vce" "$2" "$3" 2>/dev/null; then
    pass "$1 (vbc_fwd_max = $vbc, vce_max = $vce)"
  else
    fail "$1" "vbc_fwd_max = '$vbc' (want $2), vce_max = '$vce' (want $3)"
  fi
}
expect_fail() {  # CASE FRAGMENT
  if [[ $st -ne 1 ]]; then fail "$1" "exit status $st, want 1: $(tail -c 300 "$TMP/out.txt")"
  elif ! grep -qF -- "$2" "$TMP/out.txt"; then fail "$1" "output lacks '$2': $(tail -c 300 "$TMP/out.txt")"
  elif grep -qE "^(vbc_fwd_max|vce_max) *=" "$TMP/out.txt"; then fail "$1" "printed a figure although it failed"
  else pass "$1"; fi
}

if run dev1_vbc "vbc1=0.30 vce1=1.00 vbc2=0.20 vce2=1.20"; then
  post dev1_vbc; expect_figures "device 1 larger in vbc, device 2 in vce" 0.30 1.20
  grep -qF "npn13G2 xdut.xq1: vbc 0.300000 V at 0.5" "$TMP/out.txt" && grep -qF "vce 1.000000 V at 2.5" "$TMP/out.txt" \
    && pass "device 1: vbc peak at 0.5 ns before its vce peak at 2.5 ns" || fail "device 1 peak times" "$(grep xq1 "$TMP/out.txt")"
  grep -qF "npn13G2 xdut.xq2: vbc 0.200000 V at 2.0" "$TMP/out.txt" && grep -qF "vce 1.200000 V at 1.0" "$TMP/out.txt" \
    && pass "device 2: vce peak at 1.0 ns before its vbc peak at 2.0 ns" || fail "device 2 peak times" "$(grep xq2 "$TMP/out.txt")"
fi
if run dev2_vbc "vbc1=0.20 vce1=1.20 vbc2=0.30 vce2=1.00"; then
  post dev2_vbc; expect_figures "device 2 larger in vbc, device 1 in vce" 0.30 1.20
fi
if run past "vbc1=0.405 vce1=1.00 vbc2=0.20 vce2=1.405"; then
  post past; expect_figures "just past both limits (0.40 V, 1.4 V)" 0.405 1.405
fi
if run reverse "vbc1=-0.10 vce1=1.00 vbc2=-0.05 vce2=1.20 vrest=1.0"; then
  # collectors rest at 1.0 V (vbc -0.2 V) and step to vbc -0.10 and -0.05 V
  post reverse; expect_figures "every junction reverse biased: negative vbc printed as it is" -0.05 1.20
fi
if run ascii "vbc1=0.30 vce1=1.00 vbc2=0.20 vce2=1.20" ascii; then
  post ascii; expect_figures "ASCII raw file of the same run" 0.30 1.20
fi

# parts: runs of parts_tran.sp, one npn13G2 in the rest (xdut), in xl_ and in xd_
parts_run() {  # NAME "rest=.. lib=.. drv=.."
  local dir=$TMP/$1
  rm -rf "$dir" && mkdir -p "$dir" && cp "$SPICEINIT" "$dir/"
  sed "s/^\.param vrest=.*/.param vrest=0.8 $2/" "$CASES/parts_tran.sp" >"$dir/deck.sp"
  (cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.out 2>&1) \
    || { fail "$1" "ngspice failed"; return 1; }
}
parts_expect() {  # CASE REST LIB DRV
  if [[ $st -ne 0 ]]; then fail "$1" "exit status $st: $(tail -c 300 "$TMP/out.txt")"; return; fi
  local got
  got="$(figure vbc_fwd_max) $(figure lib_vbc_fwd_max) $(figure drv_vbc_fwd_max)"
  if python3 -c "import sys; g=[float(x) for x in sys.argv[1].split()]; w=[float(x) for x in sys.argv[2:]]; sys.exit(0 if len(g)==3 and all(abs(a-b)<=1e-5 for a,b in zip(g,w)) else 1)" "$got" "$2" "$3" "$4" 2>/dev/null; then
    pass "$1 (rest, lib, drv: $got)"
  else
    fail "$1" "rest, lib, drv vbc_fwd_max = '$got', want $2 $3 $4"
  fi
}
if parts_run parts_a "rest=0.30 lib=0.35 drv=0.25"; then
  python3 "$POST" --dir "$TMP/parts_a" --part lib=xl_ --part drv=xd_ >"$TMP/out.txt" 2>&1; st=$?
  parts_expect "parts: the lib part highest, each part its own largest" 0.30 0.35 0.25
  python3 "$POST" --dir "$TMP/parts_a" >"$TMP/out.txt" 2>&1; st=$?
  expect_figures "no parts: every device in the one figure" 0.35 0.8
  python3 "$POST" --dir "$TMP/parts_a" --part lib=xq_ >"$TMP/out.txt" 2>&1; st=$?
  expect_fail "a part that holds no npn13G2 fails" "no npn13G2 under the instance prefix xq_"
  python3 "$POST" --dir "$TMP/parts_a" --part lib=xl_ --part lib=xd_ >"$TMP/out.txt" 2>&1; st=$?
  expect_fail "a part named twice fails" "--part lib is given twice"
  python3 "$POST" --dir "$TMP/parts_a" --part lib >"$TMP/out.txt" 2>&1; st=$?
  expect_fail "a part without its prefix fails" "give NAME=PREFIX"
fi
if parts_run parts_b "rest=0.35 lib=0.25 drv=0.30"; then
  python3 "$POST" --dir "$TMP/parts_b" --part lib=xl_ --part drv=xd_ >"$TMP/out.txt" 2>&1; st=$?
  parts_expect "parts: the rest highest, then drv, then lib" 0.35 0.25 0.30
  python3 "$POST" --dir "$TMP/parts_b" --part lib=xl_ --part drv=xd >"$TMP/out.txt" 2>&1; st=$?
  expect_fail "the rest empty (xdut and xd_dut both under xd) fails" "part rest has nothing to measure"
fi

good=dev1_vbc
copy() { rm -rf "$TMP/$1" && cp -r "$TMP/$good" "$TMP/$1"; }
if [[ -f $TMP/$good/strip_tran.raw ]]; then
  post no_such_folder; expect_fail "missing run folder fails" "no run folder"
  copy no_raw; rm "$TMP/no_raw/strip_tran.raw"; post no_raw; expect_fail "missing raw file fails" "strip_tran.raw: no such file"
  copy no_list; rm "$TMP/no_list/strip_list.txt"; post no_list; expect_fail "missing listing fails" "no listing"
  copy cut; size=$(stat -c %s "$TMP/$good/strip_tran.raw"); head -c $((size - 8)) "$TMP/$good/strip_tran.raw" >"$TMP/cut/strip_tran.raw"
  post cut; expect_fail "binary raw file cut short by one value fails" "cut short"
  if [[ -f $TMP/ascii/strip_tran.raw ]]; then
    rm -rf "$TMP/cut_ascii" && cp -r "$TMP/ascii" "$TMP/cut_ascii"
    python3 -c "import sys; t=open(sys.argv[1]).read().rstrip().rsplit(None,1)[0]; open(sys.argv[1],'w').write(t+'\n')" "$TMP/cut_ascii/strip_tran.raw"
    post cut_ascii; expect_fail "ASCII raw file cut short by one value fails" "cut short"
  fi
  copy garbled; python3 -c "import sys; p=sys.argv[1]; d=open(p,'rb').read(); open(p,'wb').write(d.replace(b'No. Points:', b'No. Pints:', 1))" "$TMP/garbled/strip_tran.raw"
  post garbled; expect_fail "garbled header fails" "No. Points"
  copy op; python3 -c "import sys; p=sys.argv[1]; d=open(p,'rb').read(); open(p,'wb').write(d.replace(b'Transient Analysis', b'Operating Point', 1))" "$TMP/op/strip_tran.raw"
  post op; expect_fail "a raw file holding no transient fails" "holds no transient"
  copy list_cut; sed -i '/: \.end$/d' "$TMP/list_cut/strip_list.txt"; post list_cut; expect_fail "listing without its .end card fails" "does not end with the .end card"
  copy no_vector; sed -i 's/^\(.*: q\.xdut\.xq1\.qnpn13g2\) c1 /\1 nosuchnode /' "$TMP/no_vector/strip_list.txt"
  post no_vector; expect_fail "node without a vector fails" "collector node nosuchnode has no vector"
  copy meas_name; sed -i 's/^tran 10p 3n 0 10p$/&\nmeas tran c1 FIND v(b1) AT=1n/' "$TMP/meas_name/deck.sp"
  if (cd "$TMP/meas_name" && PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.out 2>&1); then
    post meas_name; expect_fail "a meas named as a collector node (c1) fails" "the node voltage v(c1) is written as a short vector"
  else
    fail "a meas named as a collector node (c1) fails" "ngspice failed on the deck copy"
  fi
  copy no_hbt; sed -i '/qnpn13g2/d' "$TMP/no_hbt/strip_list.txt"; post no_hbt; expect_fail "no npn13G2 fails" "no npn13G2 in the circuit"
else
  fail "missing and garbled inputs" "no good run to copy"
fi
finish
