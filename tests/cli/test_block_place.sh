#!/usr/bin/env bash
# The block's placement script (scripts/block/place.tcl) in OpenROAD, run by
# the driver tests/cases/block_place/place_driver.tcl on the committed LEFs:
#   - blocks/strips/strips.txt on blocks/strips/strips.v: four rows from
#     y = 9.60 um at a pitch of 15.12 um, R0 and MX alternating as the file
#     says; each strip's cells abut in the file's order from x = 9.60 um
#     (4.80 um of edge and 4.80 um of supply zone); die 158.88 x 79.68 um
#     (the widest strip, st0, is 139.68 um: 0.96 + 12.48 + 54.24 + 2 x 35.52
#     + 0.96; rows 149.28 um with both zones); the 20 track nets special;
#     the select loads of lib/char/select_load.json
#   - the same strips with the widest strip last, and first: the same die
#     width
#   - the select load (tests/cases/block_place/loads_*.json, weights made
#     up): st0 exactly at the limit on S0 and S0_N is placed (its S0 sum
#     comes out one bit over the decimal limit); 0.01 fF past it on S0,
#     and on S0_N alone, is refused; so are a master without a weight, a
#     garbled file and a missing one
#   - refused, exit non-zero with the reason: an unknown keyword, an
#     orientation that is not R0 or MX, a strip that does not read
#     ringend | bias | selbuf | cells ... | ringend (bias after selbuf; a
#     cell after the right ringend), two R0 rows one above the other, an
#     instance that the netlist does not have, one placed twice, one placed
#     nowhere, no 'ends' line, 'ends fill' (no filler cell), a cell in a
#     strip whose tracks are not its own, a track net on a signal pin, a
#     track net shared by two strips, a missing strip file
# Prints one line per case and "N passed, M failed"; exits 1 if any failed.
#
# Usage: bash tests/cli/test_block_place.sh   (from anywhere, after make cells)
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CASES=tests/cases/block_place
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_block_place.XXXXXX") || { echo "cannot make a temporary directory"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
cd "$ROOT" || { echo "cannot cd to $ROOT"; echo "0 passed, 1 failed"; exit 1; }

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

export BLOCK_TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export BLOCK_LEFS="lef/bexlay_tall_site.lef lef/bias.lef lef/ringend.lef lef/selbuf.lef lef/cmux2_x1.lef lef/trid_x1.lef lef/busload.lef"
export BLOCK_TOP=strips
export BLOCK_PLACE=scripts/block/place.tcl
LOADS=lib/char/select_load.json

# place NAME NETLIST STRIPS: runs the driver; output in $TMP/NAME.out, .err; rc in $rc
place() {
  local name=$1
  BLOCK_NETLIST=$2 BLOCK_STRIPS=$3 BLOCK_SELECT_LOAD=$LOADS openroad -exit -no_init $CASES/place_driver.tcl \
    >"$TMP/$name.out" 2>"$TMP/$name.err" </dev/null
  rc=$?
}

# refused NAME NETLIST STRIPS FRAGMENT: the placement must fail and say FRAGMENT
refused() {
  local name=$1 frag=$4
  place "$name" "$2" "$3"
  if [[ $rc -eq 0 ]]; then fail "$name" "exit 0, expected a refusal"; return; fi
  if ! grep -qF -- "$frag" "$TMP/$name.err" "$TMP/$name.out"; then
    fail "$name" "exit $rc without '$frag': $(tail -c 300 "$TMP/$name.err" | tr '\n' ' ')"
    return
  fi
  pass "$name"
}

# placed NAME STRIPS: the placement must pass and its geometry hold (python
# check below); the die width is printed for the comparison of orders.
placed() {
  local name=$1 strips=$2
  place "$name" blocks/strips/strips.v "$strips"
  if [[ $rc -ne 0 ]]; then fail "$name" "exit $rc: $(tail -c 300 "$TMP/$name.err" | tr '\n' ' ')"; return; fi
  local why
  if ! why=$(python3 - "$TMP/$name.out" "$strips" <<'EOF'
import sys
out, strips = sys.argv[1], sys.argv[2]
insts, rows, die, special = {}, [], None, []
for line in open(out):
    w = line.split()
    if not w:
        continue
    if w[0] == "inst":
        insts[w[1]] = (w[2], w[3], *map(int, w[4:8]))
    elif w[0] == "row":
        rows.append((w[1], w[2], *map(int, w[3:7])))
    elif w[0] == "die":
        die = tuple(map(int, w[1:5]))
    elif w[0] == "special":
        special.append(w[1])
order = []
for line in open(strips):
    w = line.split()
    if w and w[0] == "strip":
        order.append((w[1], w[2], w[3:]))
def bad(msg):
    print(msg)
    sys.exit(1)
if die is None or not insts or not rows:
    bad("no die, instance or row line in the driver's output")
if len(rows) != len(order):
    bad(f"{len(rows)} rows for {len(order)} strips")
rows.sort(key=lambda r: r[3])
for i, ((name, orient, cells), row) in enumerate(zip(order, rows)):
    y = 9600 + i * 15120
    if row[1] != orient or row[3] != y or row[5] != y + 15120 or row[2] != 4800:
        bad(f"row {i}: {row}, expected {orient} at y {y} from x 4800")
    x = 9600
    for c in cells:
        m, o, x0, y0, x1, y1 = insts[c]
        if o != orient or x0 != x or y0 != y or y1 != y + 15120:
            bad(f"{c}: {o} ({x0}, {y0}) - ({x1}, {y1}), expected {orient} from ({x}, {y})")
        x = x1
if die != (0, 0, 158880, 79680):
    bad(f"die {die}, expected (0, 0, 158880, 79680)")
want = sorted(f"st{s}_{t}" for s in range(4) for t in ("bias", "s0", "s0_n", "s1", "s1_n"))
if sorted(special) != want:
    bad(f"special nets {sorted(special)}")
EOF
  ); then
    fail "$name" "$why"
    return
  fi
  pass "$name"
}

placed strips blocks/strips/strips.txt
placed widest_last $CASES/widest_last.txt
placed widest_first $CASES/widest_first.txt

V=blocks/strips/strips.v
# Two netlists made from blocks/strips/strips.v here, one change each:
# track_signal.v, st1_sel's A on st1_s1 (S1 of strip st1) instead of sel1;
# shared_track.v, strip st1's cells on st0's bias net (.BIAS(st0_bias)).
sed 's/\.A(sel1), \.A_N(sel1_n)/.A(st1_s1), .A_N(sel1_n)/' $V >"$TMP/track_signal.v"
sed '/^ *[a-z0-9_]* *st1_/s/\.BIAS(st1_bias)/.BIAS(st0_bias)/' $V >"$TMP/shared_track.v"
grep -q 'A(st1_s1)' "$TMP/track_signal.v" || fail track_signal "the sed on $V changed nothing"
[[ $(grep -c 'BIAS(st0_bias)' "$TMP/shared_track.v") -eq 11 ]] || fail shared_track "the sed on $V did not put st0_bias on 11 cells"
refused unknown_keyword $V $CASES/unknown_keyword.txt "unknown keyword row"
refused bad_orient $V $CASES/bad_orient.txt "orientation R180 is not R0 or MX"
refused same_orient $V $CASES/same_orient.txt "rows alternate R0 and MX"
refused no_instance $V $CASES/no_instance.txt "no instance st3_nokit in the netlist"
refused twice $V $CASES/twice.txt "st2_load is placed twice"
refused unplaced $V $CASES/unplaced.txt "no strip places st2_load"
refused no_ends $V $CASES/no_ends.txt "no 'ends' line"
refused ends_fill $V $CASES/ends_fill.txt "'ends' takes 'gap'"
refused cross_strip $V $CASES/cross_strip.txt "which abutment joins"
refused track_signal "$TMP/track_signal.v" blocks/strips/strips.txt "net st1_s1 is on a track and also on st1_sel/A"
refused shared_track "$TMP/shared_track.v" blocks/strips/strips.txt "share the track net st0_bias"
refused no_bias $V $CASES/no_bias.txt "strip st1 reads ringend | selbuf | bias | cmux2_x1 | ringend"
refused no_ringend $V $CASES/no_ringend.txt "strip st3 reads ringend | bias | selbuf | trid_x1 | ringend | busload"
refused missing_file $V $TMP/nokit_strips.txt "cannot read the strip file"

# The select load, on weight files of the test's own.
LOADS=$CASES/loads_at_limit.json placed at_limit blocks/strips/strips.txt
LOADS=$CASES/loads_over_s0.json refused over_s0 $V blocks/strips/strips.txt \
  "strip st0 loads S0 with 10.6169 fF, over its limit of 10.6069 fF"
LOADS=$CASES/loads_over_s0_n.json refused over_s0_n $V blocks/strips/strips.txt \
  "strip st0 loads S0_N with 10.8394 fF, over its limit of 10.8294 fF"
LOADS=$CASES/loads_no_weight.json refused no_weight $V blocks/strips/strips.txt "strip st2: busload has no select load"
LOADS=$CASES/loads_garbled.json refused garbled_loads $V blocks/strips/strips.txt "loads_garbled.json: not JSON"
LOADS=$TMP/nokit_loads.json refused missing_loads $V blocks/strips/strips.txt "cannot read the select load file"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
