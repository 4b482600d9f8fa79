#!/usr/bin/env bash
# scripts/block/figures.py (the routed block's figures) on the hand-written
# inputs of tests/cases/block_figures/: the macro tiny (tiny.lef) on the
# project's site (lef/bexlay_tall_site.lef), the kit's sg13g2_tech.lef, and
# DEFs whose lengths are worked out by hand in their first lines. The
# database is read from the LEFs and a DEF (--db-def), the text reading
# from a DEF (--def):
#   - the pair a / a_n with a the longer (10.000 and 8.700 um), then a_n
#     the longer: both give the mismatch 1.300 um, 13.00 % of the longer;
#     the die, row and cell areas, utilisation, counts, per-layer lengths
#     and vias, special wiring and dbWire.getLength() (10035 for the net
#     with the extension-0 end and the RECT patch) as worked out by hand
#   - a router report with two violations reads 2
#   - fails (exit 1, one line naming the cause, no table, no JSON; an old
#     JSON is removed): a pair net not in the database; a pair net with no
#     wire; a garbled pair line; a garbled routed DEF line; a DEF with one
#     segment's end moved 5 nm, and one with a segment added, each read
#     against the database of the unedited DEF (the readings disagree, on
#     the net and layer edited); the two orders' DEFs read against each
#     other; a missing or garbled route_drc.rpt; a garbled times.txt; a
#     missing database or DEF
# Needs openroad on PATH (its Python reads the database). Prints one line
# per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/block_figures
FIG=$ROOT/scripts/block/figures.py
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
TECH=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
finish() { echo "$passed passed, $failed failed"; [[ $failed -eq 0 ]]; exit $?; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_block_figures.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT
command -v "${OPENROAD:-openroad}" >/dev/null || { fail setup "no openroad on PATH"; finish; }
[[ -f $TECH ]] || { fail setup "no kit technology LEF at $TECH"; finish; }

JSON=$TMP/figures.json
# fig DBDEF TEXTDEF NETLIST TIMES DRC: runs figures.py; $st, $TMP/out.txt (stdout), $TMP/err.txt
fig() {
  python3 "$FIG" --db-def "$CASES/$1" --def "$CASES/$2" --tech-lef "$TECH" \
    --lef "$ROOT/lef/bexlay_tall_site.lef" "$CASES/tiny.lef" --netlist "$CASES/$3" \
    --times "$CASES/$4" --drc "$CASES/$5" --json "$JSON" >"$TMP/out.txt" 2>"$TMP/err.txt"
  st=$?
}
# json_is CASE 'PYTHON EXPRESSION ON d' ...: each expression true of the JSON
json_is() {
  local name=$1; shift
  if [[ $st -ne 0 ]]; then fail "$name" "exit status $st: $(grep -v INFO "$TMP/err.txt" | tail -2)"; return; fi
  local bad
  bad=$(python3 - "$JSON" "$@" <<'EOF'
import json, sys
d = json.load(open(sys.argv[1]))
for e in sys.argv[2:]:
    try:
        ok = eval(e, {"d": d, "abs": abs})
    except Exception as x:
        ok = False
        e += f" ({x})"
    if not ok:
        print(e)
EOF
)
  if [[ -n $bad ]]; then fail "$name" "not as worked out by hand: $(echo "$bad" | head -3 | tr '\n' ';')"; else pass "$name"; fi
}
# expect_fail CASE FRAGMENT: exit 1, FRAGMENT in the one-line reason, no table, no JSON
expect_fail() {
  local reason
  reason=$(grep '^figures.py: ' "$TMP/err.txt")
  if [[ $st -ne 1 ]]; then fail "$1" "exit status $st, want 1: $(tail -c 300 "$TMP/err.txt")"
  elif [[ $(grep -c '^figures.py: ' "$TMP/err.txt") -ne 1 ]]; then fail "$1" "want one line 'figures.py: ...', got: $(tail -c 300 "$TMP/err.txt")"
  elif ! grep -qF -- "$2" <<<"$reason"; then fail "$1" "reason lacks '$2': $reason"
  elif [[ -s $TMP/out.txt ]]; then fail "$1" "printed a table although it failed"
  elif [[ -e $JSON ]]; then fail "$1" "left a JSON file although it failed"
  else pass "$1 ($reason)"; fi
}
stale() { echo '{"stale": true}' >"$JSON"; }

# Hand values of pair_p_longer.def (see its first lines).
COMMON=(
  'abs(d["die_width"]["value"] - 20.0) < 1e-9 and d["die_width"]["unit"] == "um"'
  'abs(d["die_height"]["value"] - 20.0) < 1e-9'
  'abs(d["row_area"]["value"] - 290.304) < 1e-9 and d["row_area"]["unit"] == "um^2"'
  'abs(d["cell_area"]["value"] - 145.152) < 1e-9'
  'd["utilisation"]["value"] == 50.0 and d["utilisation"]["unit"] == "%"'
  'd["instances"]["value"] == 2'
  'd["nets_signal"]["value"] == 3 and d["nets_special"]["value"] == 1'
  'd["block_pins"]["value"] == 2'
  '{k: v["value"] for k, v in d["wirelength_routed"].items()} == {"Metal2": 7.0, "Metal3": 5.5, "Metal4": 6.2}'
  'd["wirelength_routed_total"]["value"] == 18.7'
  '{k: v["value"] for k, v in d["vias_routed"].items()} == {"Via2": 2, "Via3": 2}'
  '{k: v["value"] for k, v in d["wirelength_special"].items()} == {"Metal1": 19.2}'
  '{k: v["value"] for k, v in d["vias_special"].items()} == {"Via1": 1}'
  'd["place_time"]["value"] == 0.012 and d["route_time"]["value"] == 1.5 and d["place_time"]["unit"] == "s"'
  'd["threads"]["value"] == 1 and d["router_violations"]["value"] == 0'
  'len(d["pairs"]) == 1 and d["pairs"][0]["p"] == "a" and d["pairs"][0]["p_n"] == "a_n"'
  'd["pairs"][0]["mismatch"]["value"] == 1.3 and d["pairs"][0]["mismatch"]["unit"] == "um"'
  'd["pairs"][0]["mismatch_pct"]["value"] == 13.0'
  'd["readings"]["agree"] is True and d["readings"]["routed_nets"] == 2'
)

stale
fig pair_p_longer.def pair_p_longer.def pairs.v times.txt route_drc_none.rpt
json_is "a the longer: 10.000 / 8.700 um, mismatch 1.300 um, 13.00 %; getLength 10035 / 8700; areas, counts, layers as by hand" \
  "${COMMON[@]}" \
  'd["pairs"][0]["length_p"]["value"] == 10.0 and d["pairs"][0]["length_p_n"]["value"] == 8.7' \
  'd["pairs"][0]["getlength_p"]["value"] == 10035 and d["pairs"][0]["getlength_p_n"]["value"] == 8700'
grep -qxF '| a / a_n | 10.000 | 8.700 | 1.300 | 13.00 |' "$TMP/out.txt" \
  && pass "a the longer: the table's pair row" || fail "a the longer: the table's pair row" "$(grep '^| a /' "$TMP/out.txt")"

fig pair_n_longer.def pair_n_longer.def pairs.v times.txt route_drc_none.rpt
json_is "a_n the longer: 8.700 / 10.000 um, the same mismatch 1.300 um, 13.00 %; getLength 8700 / 10035" \
  "${COMMON[@]}" \
  'd["pairs"][0]["length_p"]["value"] == 8.7 and d["pairs"][0]["length_p_n"]["value"] == 10.0' \
  'd["pairs"][0]["getlength_p"]["value"] == 8700 and d["pairs"][0]["getlength_p_n"]["value"] == 10035'
grep -qxF '| a / a_n | 8.700 | 10.000 | 1.300 | 13.00 |' "$TMP/out.txt" \
  && pass "a_n the longer: the table's pair row" || fail "a_n the longer: the table's pair row" "$(grep '^| a /' "$TMP/out.txt")"

fig pair_p_longer.def pair_p_longer.def pairs.v times.txt route_drc_two.rpt
json_is "a router report with two violations reads 2" 'd["router_violations"]["value"] == 2'

stale; fig pair_p_longer.def pair_p_longer.def pairs_missing.v times.txt route_drc_none.rpt
expect_fail "a pair net not in the database" "pair b b_n: net b is not in the database"
stale; fig pair_p_longer.def pair_p_longer.def pairs_unrouted.v times.txt route_drc_none.rpt
expect_fail "a pair net with no wire" "pair a c: net c has no routed wire"
stale; fig pair_p_longer.def pair_p_longer.def pairs_garbled.v times.txt route_drc_none.rpt
expect_fail "a garbled pair line" "pairs_garbled.v line 4: garbled pair line"
stale; fig pair_p_longer.def garbled.def pairs.v times.txt route_drc_none.rpt
expect_fail "a garbled routed DEF line" "garbled.def line 32: point coordinate '82O0', not understood"
stale; fig pair_p_longer.def moved_5nm.def pairs.v times.txt route_drc_none.rpt
expect_fail "one segment's end moved 5 nm" "the readings disagree: routed net a layer Metal4: odb 3000, DEF text 3005"
stale; fig pair_p_longer.def added_segment.def pairs.v times.txt route_drc_none.rpt
expect_fail "one segment added" "the readings disagree: routed net a_n layer Metal3: odb 2500, DEF text 3100"
stale; fig pair_p_longer.def pair_n_longer.def pairs.v times.txt route_drc_none.rpt
expect_fail "the two orders read against each other" "the readings disagree: routed net a layer Metal2: odb 4000, DEF text 3000"
stale; fig pair_p_longer.def pair_p_longer.def pairs.v times.txt no_such_route_drc.rpt
expect_fail "a missing route_drc.rpt" "missing router report"
stale; fig pair_p_longer.def pair_p_longer.def pairs.v times.txt route_drc_garbled.rpt
expect_fail "a garbled route_drc.rpt" "route_drc_garbled.rpt line 3: not understood"
stale; fig pair_p_longer.def pair_p_longer.def pairs.v times_garbled.txt route_drc_none.rpt
expect_fail "a garbled times.txt" "times_garbled.txt line 2: route_s is not a number"
stale; fig pair_p_longer.def no_such.def pairs.v times.txt route_drc_none.rpt
expect_fail "a missing DEF" "missing DEF"

stale
python3 "$FIG" --odb "$TMP/no_such.odb" --def "$CASES/pair_p_longer.def" --tech-lef "$TECH" \
  --lef "$ROOT/lef/bexlay_tall_site.lef" "$CASES/tiny.lef" --netlist "$CASES/pairs.v" \
  --times "$CASES/times.txt" --drc "$CASES/route_drc_none.rpt" --json "$JSON" >"$TMP/out.txt" 2>"$TMP/err.txt"
st=$?
expect_fail "a missing database" "missing database"

finish
