#!/usr/bin/env bash
# What bexlay must refuse, from the command line, each with a non-zero exit
# (not a crash), a message, and no file written or removed:
#   - an output path onto an input: synth --out onto its netlist, rule table
#     or frame; abstract --lef onto its GDS, netlist or rule table; site --lef
#     onto its frame; rules --out into the kit folder. The input stays byte
#     for byte as it was.
#   - a rule table with an entry synth draws with set past its limits:
#     M1_b = -180, 181.5 (off grid while the entry says on grid), Mn_b = 0,
#     M1_b = 1e18 and 1e19 (once each gave exit 0 and the normal GDS)
#   - a frame whose site.name is no LEF name ("bad name;") or whose ring has
#     no rows (ring.rows: [])
#   - an error deep in the drawing (an empty rectangle) names the netlist
#     line of the device and the frame
# Prints one line per case and a last line "N passed, M failed".
#
# Usage: BEXLAY=/path/to/bexlay bash tests/cli/test_refusals.sh   (from the repo root)
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
BEXLAY=${BEXLAY:-$ROOT/build/cmake/bexlay}
BEXLAY=$(cd "$(dirname "$BEXLAY")" 2>/dev/null && pwd)/$(basename "$BEXLAY")
PCELLS=${PCELLS:-$ROOT/build/pcells}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_refusals.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
cd "$ROOT" || { echo "0 passed, 1 failed"; exit 1; }

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
excerpt() { head -c 300 "$1" | tr '\n' ' '; }

# refused NAME FRAGMENT CMD...: CMD must exit 1..124 with FRAGMENT on stderr.
refused() {
  local name=$1 fragment=$2 rc
  shift 2
  if [[ ! -x $BEXLAY ]]; then fail "$name" "no bexlay binary at $BEXLAY"; return 1; fi
  ("$@" >/dev/null 2>"$TMP/err" </dev/null; exit $?) 2>/dev/null
  rc=$?
  if [[ $rc -eq 0 ]]; then fail "$name" "exit status 0, expected a refusal"; return 1; fi
  if [[ $rc -ge 125 ]]; then fail "$name" "exit status $rc (crash or signal)"; return 1; fi
  if ! grep -qF -- "$fragment" "$TMP/err"; then fail "$name" "stderr lacks '$fragment': $(excerpt "$TMP/err")"; return 1; fi
  return 0
}

# ---------------------------------------------------------------- outputs onto inputs
W=$TMP/w
mkdir -p "$W"
cp cells/bias.sp "$W/bias.sp"
cp rules/sg13g2.json "$W/rules.json"
cp frames/tall.json "$W/tall.json"
if ! "$BEXLAY" synth "$W/bias.sp" --rules "$W/rules.json" --frame "$W/tall.json" --pcells "$PCELLS" --out "$W/bias.gds" \
  >/dev/null 2>"$TMP/err"; then
  fail "synth of the bias cell for the abstract cases" "$(excerpt "$TMP/err")"
fi
sum() { md5sum "$1" 2>/dev/null | cut -d' ' -f1; }
onto() {  # NAME INPUT FRAGMENT CMD...: the refusal leaves INPUT unchanged
  local name=$1 input=$2 fragment=$3 before
  shift 3
  before=$(sum "$input")
  refused "$name" "$fragment" "$@" || return
  if [[ -z $before || $(sum "$input") != "$before" ]]; then fail "$name" "$input was changed or removed"; return; fi
  pass "$name"
}
S=("$BEXLAY" synth "$W/bias.sp" --rules "$W/rules.json" --frame "$W/tall.json" --pcells "$PCELLS")
onto "synth --out onto its netlist" "$W/bias.sp" "is the netlist given as input" "${S[@]}" --out "$W/bias.sp"
onto "synth --out onto its netlist by another path" "$W/bias.sp" "is the netlist given as input" "${S[@]}" --out "$W/../w/./bias.sp"
onto "synth --out onto its rule table" "$W/rules.json" "is the rule table given as input" "${S[@]}" --out "$W/rules.json"
onto "synth --out onto its frame" "$W/tall.json" "is the frame given as input" "${S[@]}" --out "$W/tall.json"
A=("$BEXLAY" abstract "$W/bias.gds" --frame "$W/tall.json" --netlist "$W/bias.sp")
onto "abstract --lef onto its GDS" "$W/bias.gds" "is the GDS given as input" "${A[@]}" --lef "$W/bias.gds"
onto "abstract --lef onto its netlist" "$W/bias.sp" "is the netlist given as input" "${A[@]}" --lef "$W/bias.sp"
onto "abstract --lef onto its frame" "$W/tall.json" "is the frame given as input" "${A[@]}" --lef "$W/tall.json"
onto "abstract --lef onto its rule table" "$W/rules.json" "is the rule table given as input" "${A[@]}" --rules "$W/rules.json" --lef "$W/rules.json"
onto "site --lef onto its frame" "$W/tall.json" "is the frame given as input" "$BEXLAY" site --frame "$W/tall.json" --lef "$W/tall.json"
# A copy of the kit's rule-deck folder stands in for the kit: the command
# must not write into the folder it reads.
K=$TMP/kit
mkdir -p "$K/libs.tech/klayout/tech"
cp -r "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc" "$K/libs.tech/klayout/tech/drc"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" "$K/libs.tech/klayout/tech/"
T=$K/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
onto "rules --out onto the kit's rule table" "$T" "lies inside the kit folder given as input" "$BEXLAY" rules --from "$K" --out "$T"

# ---------------------------------------------------------------- rule values
# edit KEY VALUE: a copy of the committed table with one entry's value changed.
edit() {
  python3 - "$1" "$2" "$TMP/edited.json" <<'PY' || return 1
import re, sys
key, value, out = sys.argv[1:]
text = open("rules/sg13g2.json").read()
lines = text.split("\n")
hit = [i for i, l in enumerate(lines) if '"key":"%s"' % key in l]
if len(hit) != 1:
    sys.exit("edit: %d lines hold key %s" % (len(hit), key))
lines[hit[0]] = re.sub(r'"value":[^,}]*', '"value":' + value, lines[hit[0]])
open(out, "w").write("\n".join(lines))
PY
}
for kv in "M1_b -180 is negative" "M1_b 181.5 off the 5 nm grid" "Mn_b 0 is zero" "M1_b 1e18 past the largest length" \
  "M1_b 1e19 past the largest length"; do
  read -r key value fragment <<<"$kv"
  name="synth refuses a rule table with $key = $value"
  if ! edit "$key" "$value"; then fail "$name" "could not edit the table"; continue; fi
  rm -f "$TMP/out.gds"
  if refused "$name" "$fragment" "$BEXLAY" synth cells/bias.sp --rules "$TMP/edited.json" --frame tall \
    --pcells "$PCELLS" --out "$TMP/out.gds"; then
    if [[ -e $TMP/out.gds ]]; then fail "$name" "a GDS was written"; else pass "$name"; fi
  fi
done

# ---------------------------------------------------------------- frame fields
frame_with() {  # FROM TO: frames/tall.json with one text replaced
  python3 -c 'import sys; s=open("frames/tall.json").read(); assert s.count(sys.argv[1]) == 1; open(sys.argv[3], "w").write(s.replace(sys.argv[1], sys.argv[2]))' \
    "$1" "$2" "$TMP/frame.json"
}
if frame_with '"name": "bexlay_tall"' '"name": "bad name;"'; then
  rm -f "$TMP/site.lef"
  if refused "site refuses site.name \"bad name;\"" "is no LEF name" "$BEXLAY" site --frame "$TMP/frame.json" --lef "$TMP/site.lef"; then
    if [[ -e $TMP/site.lef ]]; then fail "site refuses a bad site.name" "a LEF was written"; else pass "site refuses site.name \"bad name;\""; fi
  fi
else
  fail "site refuses site.name \"bad name;\"" "could not edit the frame"
fi
for cell in ringend bias; do
  name="synth $cell refuses ring.rows: []"
  if ! frame_with '"rows": [4250, 10460]' '"rows": []'; then fail "$name" "could not edit the frame"; continue; fi
  rm -f "$TMP/out.gds"
  if refused "$name" "ring.rows holds 0 row(s)" "$BEXLAY" synth "cells/$cell.sp" --rules rules/sg13g2.json \
    --frame "$TMP/frame.json" --pcells "$PCELLS" --out "$TMP/out.gds"; then
    if [[ -e $TMP/out.gds ]]; then fail "$name" "a GDS was written"; else pass "$name"; fi
  fi
done

# ---------------------------------------------------------------- errors name their input
# A frame with VEE's rail at the top: the NMOS source strips run up into it
# and come out empty. The error once read "empty rectangle on Metal1" alone;
# it must name the netlist line of the device and the frame.
name="an empty rectangle names the device's netlist line and the frame"
if python3 -c 'import json,sys; f=json.load(open("frames/tall.json")); f["rails"][0]["y_center"], f["rails"][1]["y_center"] = f["rails"][1]["y_center"], f["rails"][0]["y_center"]; json.dump(f, open(sys.argv[1], "w"))' "$TMP/swapped.json"; then
  rm -f "$TMP/out.gds"
  if refused "$name" "cells/bias.sp:9: XM1 (frame $TMP/swapped.json): empty rectangle on Metal1" "$BEXLAY" synth cells/bias.sp \
    --rules rules/sg13g2.json --frame "$TMP/swapped.json" --pcells "$PCELLS" --out "$TMP/out.gds"; then
    if [[ -e $TMP/out.gds ]]; then fail "$name" "a GDS was written"; else pass "$name"; fi
  fi
else
  fail "$name" "could not write the swapped frame"
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
