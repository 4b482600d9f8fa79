#!/usr/bin/env bash
# Runs the headroom study's plain-ngspice decks and prints their figures:
#
#   bash scripts/run_headroom_decks.sh [RUN_DIR]      (default build/headroom)
#
#   benches/headroom_vbe_typ.sp, _wcs.sp, _bcs.sp   npn13G2 VBE at 100 uA,
#       300 uA, 1 mA, VCE = 0.6 V, -40 / 27 / 125 C (9 rows each)
#   benches/headroom_tail_tt.sp (27 C), _ss.sp (125 C, -40 C), _ff.sp (-40 C)
#       the sg13_lv_nmos tail near its saturation edge, l = 1u and 2u
#       (2 rows per temperature)
#
# Each deck runs once, one at a time, as `ngspice -b DECK` with RUN_DIR as
# working directory (the decks stay in benches/, their includes are relative
# to them). ngspice reads .spiceinit from its working directory, so the kit's
# one ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit) is copied into
# RUN_DIR; PDK is set to ihp-sg13g2; the decks set num_threads=1. Each run's
# output goes to RUN_DIR/DECK.out, and its wall time is printed.
#
# Then scripts/hand_vbe.py --table works out VBE by hand at the corner,
# temperature and current of every VBE row and compares (band 5 mV).
#
# A deck fails when ngspice exits non-zero, prints a line with "error" or
# starting with "warning", lacks its header line or prints it twice, or
# does not print exactly its expected rows (each expected key once, the
# right number of fields, every figure a finite number). A hand calculation
# fails when hand_vbe.py fails or lies outside the band.
# Exit status: 0 when every deck and hand calculation passed, 1 when any
# failed, 2 when nothing can run (no kit, no ngspice, no python3).
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
RUN=${1:-$ROOT/build/headroom}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
KIT=$PDK_ROOT/ihp-sg13g2
SPICEINIT=$KIT/libs.tech/ngspice/.spiceinit
NGSPICE=${NGSPICE:-ngspice}

die() { echo "run_headroom_decks: $1" >&2; exit 2; }
[[ -f $SPICEINIT ]] || die "no kit .spiceinit at $SPICEINIT"
command -v "$NGSPICE" >/dev/null 2>&1 || die "no ngspice ($NGSPICE)"
command -v python3 >/dev/null 2>&1 || die "no python3"
mkdir -p "$RUN" || die "cannot make $RUN"
RUN=$(cd "$RUN" && pwd)
cp "$SPICEINIT" "$RUN/.spiceinit" || die "cannot copy .spiceinit into $RUN"

failed=0
bad() { failed=$((failed + 1)); echo "FAIL $1"; }

# Expected rows per deck: the keys (fields 2..4 of a row) each exactly once.
expected_keys() {
  case $1 in
    headroom_vbe_*) local c=hbt_${1#headroom_vbe_}
      for t in -40 27 125; do for i in 100 300 1000; do echo "$c $t $i"; done; done ;;
    headroom_tail_tt) printf '%s\n' "mos_tt 27 1" "mos_tt 27 2" ;;
    headroom_tail_ss) printf '%s\n' "mos_ss 125 1" "mos_ss 125 2" "mos_ss -40 1" "mos_ss -40 2" ;;
    headroom_tail_ff) printf '%s\n' "mos_ff -40 1" "mos_ff -40 2" ;;
  esac
}

# check_rows OUT TAG NFIELDS NAME: prints the table, returns 1 on any fault.
check_rows() {
  local out=$1 tag=$2 nf=$3 name=$4 ok=0
  local headers
  headers=$(grep -c "^$tag corner " "$out")
  if [[ $headers -ne 1 ]]; then
    echo "  $name: header line '$tag corner ...' printed $headers times"; ok=1
  fi
  # every row: the field count and finite numbers from field 3 on
  local faults
  faults=$(awk -v tag="$tag" -v nf="$nf" '
    $1 == tag && $2 != "corner" {
      if (NF != nf) { print "  row with " NF " fields, not " nf ": " $0; next }
      for (i = 3; i <= NF; i++)
        if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "  field " i " is no number: " $0; break }
    }' "$out")
  if [[ -n $faults ]]; then echo "$faults"; ok=1; fi
  local got want
  got=$(awk -v tag="$tag" '$1 == tag && $2 != "corner" { print $2, $3, $4 }' "$out" | sort)
  want=$(expected_keys "$name" | sort)
  if [[ $got != "$want" ]]; then
    echo "  $name: rows (corner temp key) differ from the expected ones"
    diff <(echo "$want") <(echo "$got") | sed 's/^/    /'
    ok=1
  fi
  return $ok
}

DECKS=(headroom_vbe_typ headroom_vbe_wcs headroom_vbe_bcs headroom_tail_tt headroom_tail_ss headroom_tail_ff)
for name in "${DECKS[@]}"; do
  deck=$ROOT/benches/$name.sp
  out=$RUN/$name.out
  if [[ ! -f $deck ]]; then bad "$name: no deck $deck"; continue; fi
  start=$(date +%s%N)
  (cd "$RUN" && "$NGSPICE" -b "$deck") >"$out" 2>&1
  rc=$?
  end=$(date +%s%N)
  secs=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.2f", (b - a) / 1e9 }')
  echo "deck $name: ngspice exit $rc, $secs s wall, output $out"
  if [[ $rc -ne 0 ]]; then bad "$name: ngspice exit status $rc"; continue; fi
  if grep -Eiq '(\berror\b|^[[:space:]]*warning)' "$out"; then
    bad "$name: ngspice printed an error or warning:"
    grep -Ei '(\berror\b|^[[:space:]]*warning)' "$out" | head -5 | sed 's/^/    /'
    continue
  fi
  case $name in
    headroom_vbe_*) tag=vbe; nf=11 ;;
    *) tag=tail; nf=17 ;;
  esac
  if ! check_rows "$out" "$tag" "$nf" "$name"; then bad "$name: rows"; continue; fi
  grep -E "^$tag " "$out" | column -t | sed 's/^/  /'
done

echo
echo "hand calculation (scripts/hand_vbe.py --table) against each simulated VBE, band 5 mV:"
rows=""
for name in headroom_vbe_typ headroom_vbe_wcs headroom_vbe_bcs; do
  out=$RUN/$name.out
  if [[ ! -f $out ]]; then bad "hand: no $out"; continue; fi
  these=$(awk '$1 == "vbe" && $2 != "corner" { print $2, $3, $4 "e-6", $6 }' "$out")
  if [[ -z $these ]]; then bad "hand: no VBE rows in $out"; continue; fi
  rows+=$these$'\n'
done
if [[ -n $rows ]]; then
  printf '%s' "$rows" | python3 "$ROOT/scripts/hand_vbe.py" --table - --vce 0.6 >"$RUN/hand_vbe.txt" 2>&1
  hand_rc=$?
  sed 's/^/  /' "$RUN/hand_vbe.txt"
  if [[ $hand_rc -ne 0 ]]; then bad "hand: a hand VBE outside the band, or hand_vbe.py failed"; fi
fi

echo
if [[ $failed -eq 0 ]]; then
  echo "all headroom decks and hand calculations passed"
else
  echo "$failed failed"
  exit 1
fi
