#!/usr/bin/env bash
# scripts/rule_probe.py (the rule probe, docs/probe.md) on the inputs in
# tests/cases/probe; no DRC run here (`make probe` runs the kit's deck):
#   - gen on a garbled drawable entry (no value, a value in text, a layer
#     the table's layers do not hold) fails with exit 2 and names the entry
#   - gen on one entry of each kind of limit the table has drawable entries
#     of (width M1_a, space M1_b, enclosure Cnt_c, extension Gat_c; no area
#     entry is drawable), at values other than the kit's: read back from the
#     GDS with klayout.db, the at-limit cell measures exactly the value and
#     the past-limit cell exactly one grid step (5 nm) less
#   - gen on a well-formed entry the probe has no drawing for lists it as
#     "cannot draw" and still exits 0
#   - judge on hand-written report databases (cells.json, *.lyrdb):
#     markers where they belong pass (one in a child cell placed at 5,5; a
#     polygon with a hole); a marker in an at-limit cell, or no marker of the
#     rule (or of one of an entry's rules) in a past-limit cell, is a listed
#     miss with exit 0; a marker of another rule in a probe cell and a marker
#     in no probe cell are listed; a marker that cannot be parsed (a missing
#     coordinate, a text), a marker in a cell not placed in the top cell, a
#     report without one of the probe's rules, a file that is not a report
#     database and a missing file exit 2
#   - judge --pending: every miss with its row passes; a miss without a row,
#     or a row for an entry that passes, exits 1
#   - run with a kit that is not there (PDK_ROOT=.../nokit) exits 2
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/probe
PROBE=$ROOT/scripts/rule_probe.py
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_rule_probe.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# expect NAME STATUS FRAGMENT [FRAGMENT...] -- ARGS: the probe exits with
# STATUS and prints (stdout or stderr) every FRAGMENT.
expect() {
  local name=$1 want=$2
  shift 2
  local frags=()
  while [[ $1 != -- ]]; do frags+=("$1"); shift; done
  shift
  python3 "$PROBE" "$@" >"$TMP/out.txt" 2>&1
  local got=$?
  if [[ $got -ne $want ]]; then
    fail "$name" "exit $got, expected $want: $(tail -3 "$TMP/out.txt" | tr '\n' ' ')"
    return
  fi
  local f
  for f in "${frags[@]}"; do
    if ! grep -qF -- "$f" "$TMP/out.txt"; then
      fail "$name" "no \"$f\" in the output: $(tail -3 "$TMP/out.txt" | tr '\n' ' ')"
      return
    fi
  done
  pass "$name"
}

# --- gen: garbled entries ---------------------------------------------------
expect gen_no_value 2 "entry 'M1_a'" "no value" -- gen --rules "$CASES/garbled_no_value.json" --out "$TMP/g1"
expect gen_value_text 2 "entry 'M1_a'" "value '0.16um' is not a number" -- gen --rules "$CASES/garbled_value_text.json" --out "$TMP/g2"
expect gen_unknown_layer 2 "entry 'M1_a'" "layer 'Metal9.drawing' is not in the table's layers" -- gen --rules "$CASES/garbled_layer.json" --out "$TMP/g3"
expect gen_missing_table 2 "cannot read" -- gen --rules "$CASES/no_such_table.json" --out "$TMP/g4"
expect gen_not_json 2 "not JSON" -- gen --rules "$CASES/good.lyrdb" --out "$TMP/g5"

# --- gen: one entry of each kind, measured from the GDS --------------------
expect gen_kinds 0 "4 drawable entries, 4 drawn, 8 cells" -- gen --rules "$CASES/kinds.json" --out "$TMP/kinds"
if [[ -f $TMP/kinds/probe.gds ]]; then
  python3 - "$CASES/kinds.json" "$TMP/kinds" >"$TMP/measure.txt" 2>&1 <<'PY'
import json, sys
import klayout.db as kdb
table = json.load(open(sys.argv[1]))
out = sys.argv[2]
cells = json.load(open(out + "/probe_cells.json"))
ly = kdb.Layout()
ly.read(out + "/probe.gds")
lay = {k: ly.find_layer(v["drawing"][0], v["drawing"][1]) for k, v in table["layers"].items()}
grid = table["grid_nm"]

def boxes(cell, name):
    c = ly.cell(cell)
    li = lay[name]
    if li is None:
        return []
    return sorted((s.box for s in c.shapes(li).each() if s.is_box()), key=lambda b: (b.left, b.bottom))

def measure(key, cell):
    if key == "M1_a":                      # width: the one Metal1 box
        (b,) = boxes(cell, "Metal1")
        return min(b.width(), b.height())
    if key == "M1_b":                      # space: between the two Metal1 boxes
        a, b = boxes(cell, "Metal1")
        return b.left - a.right
    if key == "Cnt_c":                     # enclosure: Activ around the contact
        (c,) = boxes(cell, "Cont")
        (a,) = boxes(cell, "Activ")
        return min(c.left - a.left, a.right - c.right, c.bottom - a.bottom, a.top - c.top)
    if key == "Gat_c":                     # extension: GatPoly end caps past the gate's Activ
        (p,) = boxes(cell, "GatPoly")
        (a,) = [b for b in boxes(cell, "Activ") if b.overlaps(p)]
        return min(p.top - a.top, a.bottom - p.bottom)
    raise SystemExit(f"no measurement for {key}")

want = {e["key"]: e["value"] for e in table["rules"] if e.get("drawable")}
bad = 0
for r in cells["entries"]:
    v = want.pop(r["key"])
    at, past = measure(r["key"], r["at_cell"]), measure(r["key"], r["past_cell"])
    ok = at == v and past == v - grid
    bad += not ok
    print(f"{'ok' if ok else 'BAD'} {r['key']} {r['kind']}: table {v} nm, at-limit {at} nm, past-limit {past} nm")
if want:
    print("BAD not drawn: " + " ".join(want))
    bad += 1
boxes_um = [kdb.DBox(*r[w + "_box_um"]) for r in cells["entries"] for w in ("at", "past")]
for i, a in enumerate(boxes_um):
    for b in boxes_um[i + 1:]:
        if a.overlaps(b):
            print(f"BAD cell boxes overlap: {a} {b}")
            bad += 1
tops = [c.name for c in ly.top_cells()]
if tops != ["probe"] or ly.cell("probe").child_cells() != 2 * len(cells["entries"]):
    print(f"BAD top cells {tops}, {ly.cell('probe').child_cells()} children")
    bad += 1
sys.exit(1 if bad else 0)
PY
  st=$?
  while read -r line; do
    case $line in
      "ok "*) pass "measure ${line#ok }" ;;
      *) fail "measure" "$line" ;;
    esac
  done <"$TMP/measure.txt"
  [[ $st -eq 0 ]] || fail "measure_exit" "exit $st"
else
  fail "measure" "gen wrote no probe.gds"
fi

expect gen_cannot_draw 0 "2 drawable entries, 1 drawn" -- gen --rules "$CASES/no_drawer.json" --out "$TMP/nd"
if grep -q '"cannot_draw": "the probe has no context drawing for this entry"' "$TMP/nd/probe_cells.json" 2>/dev/null; then
  pass "gen_cannot_draw_listed"
else
  fail "gen_cannot_draw_listed" "no cannot_draw for Xyz_a in probe_cells.json"
fi

# --- judge on hand-written report databases --------------------------------
J=(judge --cells "$CASES/cells.json" --report "$TMP/report.txt" --lyrdb)
expect judge_good 0 "3 drawn, 3 passed both ways, 1 miss" "probe:Xyz_a  cannot draw" \
  "M1_b      M1.b      clean" -- "${J[@]}" "$CASES/good.lyrdb"
if grep -qF "M1_a      M1.a      clean                        flagged" "$TMP/report.txt" 2>/dev/null; then
  pass "judge_report_written"
else
  fail "judge_report_written" "no M1_a row in the --report file"
fi
expect judge_at_flagged 0 "probe:M1_a  at-limit cell M1_a_at (160 nm) flagged by M1.a x1" "2 misses" -- "${J[@]}" "$CASES/at_flagged.lyrdb"
expect judge_past_missed 0 "probe:M1_b  past-limit cell M1_b_past (one grid step past 180 nm) drew no M1.b marker" \
  "probe:Mn_a  past-limit cell Mn_a_past (one grid step past 200 nm) drew no M3.a marker" "3 misses" -- "${J[@]}" "$CASES/past_missed.lyrdb"
expect judge_other_rule 0 "M1_a_at: M1.d x1" "3 passed both ways, 1 miss" -- "${J[@]}" "$CASES/other_rule.lyrdb"
expect judge_outside 0 "Markers in no probe cell (1):" "M1.a at (50,50;50.1,51)" -- "${J[@]}" "$CASES/outside.lyrdb"
expect judge_garbled_marker 2 "marker 5 (M1.a)" "cannot be parsed" -- "${J[@]}" "$CASES/garbled_marker.lyrdb"
expect judge_text_marker 2 "cannot be parsed" -- "${J[@]}" "$CASES/text_marker.lyrdb"
expect judge_unplaced_cell 2 "cell 'lost' is not placed in the top cell" -- "${J[@]}" "$CASES/unplaced_cell.lyrdb"
expect judge_no_rule 2 "report database has no rule M1.b" -- "${J[@]}" "$CASES/no_rule.lyrdb"
expect judge_not_xml 2 "not a readable report database" -- "${J[@]}" "$CASES/not_xml.lyrdb"
expect judge_missing_lyrdb 2 "no such report database" -- "${J[@]}" "$CASES/no_such.lyrdb"
expect judge_second_missing 2 "no such report database" -- "${J[@]}" "$CASES/good.lyrdb" "$CASES/no_such.lyrdb"
expect judge_missing_cells 2 "cannot read the probe's cell list" -- judge --cells "$CASES/no_such_cells.json" --report "$TMP/r2.txt" --lyrdb "$CASES/good.lyrdb"

# --- judge --pending ----------------------------------------------------------
expect pending_ok 0 "every miss has its row" -- "${J[@]}" "$CASES/good.lyrdb" --pending "$CASES/pending_ok"
expect pending_unlisted 1 "probe:Xyz_a misses but has no row" -- "${J[@]}" "$CASES/good.lyrdb" --pending "$CASES/pending_none"
expect pending_stale 1 "probe:M1_a has a row" -- "${J[@]}" "$CASES/good.lyrdb" --pending "$CASES/pending_stale"
expect pending_missing 2 "cannot read" -- "${J[@]}" "$CASES/good.lyrdb" --pending "$CASES/no_such_pending"

# --- run without the kit -----------------------------------------------------
PDK_ROOT=$TMP/nokit expect run_no_kit 2 "no kit DRC runner" -- run --rules "$CASES/kinds.json" --out "$TMP/run"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
