#!/usr/bin/env bash
# scripts/function_lib.py on hand-written cells (tests/cases/function_lib):
#   - area from the LEF's SIZE: 1.92 x 15.12 = 29.0304 um2
#   - pin capacitance, the sum of every capacitor on the net: A = 1 fF + 2 fF
#     = 0.003 pF, B = 2 fF = 0.002 pF; no capacitance on the output Y
#   - pins and directions from every *.PININFO line inside .subckt tcell ...
#     .ends (split.sp: two lines and a + line; other_first.sp: another
#     subcircuit's PININFO before it, and one after .ends)
#   - net names compare case-blind: lower-case ports against an upper-case
#     extraction, upper-case ports against a lower-case one
#   - each corner file's header names the extraction; a corner whose cap is
#     not typ says its cap setting is not applied to the pin capacitance
#   - each of these fails with a message and writes no Liberty: a missing
#     extraction, a garbled capacitor line, a SPICE suffix or a fifth word,
#     no *.PININFO line in the subcircuit, an input pin with
#     no capacitor or a total of 0, a nan, inf or negative capacitor, no
#     .subckt tcell in the extraction or in cells/tcell.sp, a port without
#     a direction, a PININFO name that is no port, a pin with two
#     directions, a port given twice
#   - a capacitor of 0 is read (it adds nothing); one with both ends on one
#     net (B and b) is not counted
#   - functions from the Verilog model the configuration names ([library]
#     verilog, or the [[cell]]'s over it): A ? B : ~B is written
#     "(A & B) | (!A & !B)"; ! ~ & | ^ and parentheses, a name in other case
#     spelt as the netlist does; an output with no assign has no function;
#     no verilog setting, no function
#   - each of these fails with a message and writes no Liberty: a missing
#     Verilog file, no module tcell, ports in another order, a port missing,
#     a direction other than the netlist's, a port with no direction, a
#     name in an expression that is no input (an output, or unknown), an
#     expression cut short or with a token not read (a constant, a bit
#     select), an assign to an input, an output assigned twice, a statement
#     not read (wire)
#   - three-state outputs: B ? A : 1'bz gives Y the function "A" and the
#     three_state "!B", B ? 1'bz : A the three_state "B", ~b ? A : 1'bz
#     "B"; a three-state Y gets its capacitance from the extraction (3 fF)
#     like an input; a compound enable (tri.sp, tri_and.v): (S0 & S1) ? A :
#     1'bz gives "!(S0 & S1)", !(S0 & S1) ? 1'bz : ~A the function "!A" and
#     "!(S0 & S1)", (S0 & S1) ? 1'bz : A "S0 & S1", each checked against
#     the enable's truth table
#   - each of these fails with a message and writes no Liberty: 1'bz & A,
#     A ? 1'bz : 1'bz, A ? B : 1'bz | A, a bare 1'bz; a three-state output
#     with no capacitor or a total of 0 (as an input does)
#   - --no-layout tcell: no area, no pin capacitance, with no LEF and no
#     extraction, and the header names the cell; --no-layout of a cell that
#     is not listed fails
#   - measured tables (lib/char/txor.json, a data file written for the test
#     in scripts/characterise.py's form; txor: pairs A/A_N, S/S_N, Y = A ^ S,
#     so every arc is split by when): the pin capacitance, timing groups,
#     tables, internal power, leakage and templates come from it, and a
#     specify block in the Verilog model is passed over
#   - each of these fails with a message and writes no Liberty: a stale
#     netlist hash, a fixture cell's netlist with no hash, a garbled file,
#     another cell's file, a missing arc, an arc the function does not have,
#     a missing corner, a corner at another vdd, a table of the wrong shape,
#     a NaN, a transition of 0, a delay before its input's edge begins (just
#     past the limit; just inside it passes), a pin with no capacitance,
#     three leakage states of four
#   - --no-layout txor: its data file is not read (no extraction to match)
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/function_lib
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_function_lib.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

# A work folder laid out as the project's: cells/, build/lef/, build/extracted/.
#   setup [NETLIST [EXTRACTION [CONFIG [VERILOG]]]]   (file names in tests/cases/function_lib)
setup() {
  rm -rf "$TMP/w" && mkdir -p "$TMP/w/cells" "$TMP/w/build/lef" "$TMP/w/build/extracted" "$TMP/w/verilog"
  cp "$CASES/${1:-cell.sp}" "$TMP/w/cells/tcell.sp"
  cp "$CASES/cell.lef" "$TMP/w/build/lef/tcell.lef"
  cp "$CASES/${2:-cell.spice}" "$TMP/w/build/extracted/tcell.spice"
  cp "$CASES/${4:-tcell.v}" "$TMP/w/verilog/tcell.v"
  CONFIG=$CASES/${3:-config.toml}
}
run() { (cd "$TMP/w" && python3 "$ROOT/scripts/function_lib.py" --config "$CONFIG" --out-dir out "$@" >"$TMP/out.txt" 2>&1); }
LIB=$TMP/w/out/bexlay_tt.lib
value() { sed -n "/ pin ($1)/,/}/p" "$LIB" | sed -n 's/.*capacitance : \([0-9.]*\);/\1/p'; }
direction() { sed -n "/ pin ($1)/,/}/p" "$LIB" | sed -n 's/.*direction : \([a-z]*\);/\1/p'; }
function_of() { sed -n "/ pin ($1)/,/}/p" "$LIB" | sed -n 's/.*function : "\(.*\)";/\1/p'; }
pins() { sed -n 's/^ *\(pg_pin\|pin\) (\([^)]*\)).*/\2/p' "$LIB" | tr '\n' ' '; }

setup
if ! run; then
  fail "good cell" "$(head -c 300 "$TMP/out.txt")"
else
  grep -q "area : 29.0304;" "$LIB" && pass "area from SIZE" || fail "area from SIZE" "$(grep area "$LIB")"
  [[ $(value A) == 0.003000 ]] && pass "capacitance of A (two capacitors)" || fail "capacitance of A" "got '$(value A)'"
  [[ $(value B) == 0.002000 ]] && pass "capacitance of B" || fail "capacitance of B" "got '$(value B)'"
  [[ -z $(value Y) ]] && pass "no capacitance on the output Y" || fail "output Y" "got '$(value Y)'"
  grep -q "nom_voltage : 1.6;" "$LIB" && pass "corner supply" || fail "corner supply" "no nom_voltage 1.6"
fi

# Every pin of the cell, from every PININFO line inside its subcircuit.
good_pins() {  # NAME
  if ! run; then
    fail "$1" "$(head -c 300 "$TMP/out.txt")"
  elif [[ $(pins) != "VCC VEE A B Y " ]]; then
    fail "$1" "pins '$(pins)', want 'VCC VEE A B Y '"
  elif [[ $(value A) != 0.003000 || $(value B) != 0.002000 || $(direction Y) != output ]]; then
    fail "$1" "A '$(value A)', B '$(value B)', Y '$(direction Y)'"
  else
    pass "$1"
  fi
}
setup split.sp; good_pins "pins split over two PININFO lines and a + line"
setup other_first.sp; good_pins "another subcircuit's PININFO before the cell's"
setup cell.sp lower_nets.spice; good_pins "upper-case pins, lower-case extraction nets"
setup lower_pins.sp
if ! run; then
  fail "lower-case ports, upper-case extraction nets" "$(head -c 300 "$TMP/out.txt")"
elif [[ $(pins) != "VCC VEE a b Y " || $(value a) != 0.003000 || $(value b) != 0.002000 ]]; then
  fail "lower-case ports, upper-case extraction nets" "pins '$(pins)', a '$(value a)', b '$(value b)'"
else
  pass "lower-case ports, upper-case extraction nets"
fi
setup; echo "Cw9 A VEE 0" >>"$TMP/w/build/extracted/tcell.spice"
if run && [[ $(value A) == 0.003000 ]]; then pass "a capacitor of 0 adds nothing"; else fail "a capacitor of 0" "$(head -c 300 "$TMP/out.txt") A '$(value A)'"; fi

setup; sed -i 's/^Cw2 .*/&\nCw9 B b 5e-15/' "$TMP/w/build/extracted/tcell.spice"
if run && [[ $(value B) == 0.002000 ]]; then pass "a capacitor with both ends on B loads nothing"; else fail "a capacitor on one net" "$(head -c 300 "$TMP/out.txt") B '$(value B)'"; fi

# The header of each corner file names the extraction it carries.
setup cell.sp cell.spice corners.toml
if ! run; then
  fail "corner headers" "$(head -c 300 "$TMP/out.txt")"
else
  tt=$(sed -n '1,/\*\//p' "$TMP/w/out/bexlay_tt.lib" | tr '\n' ' ')
  ss=$(sed -n '1,/\*\//p' "$TMP/w/out/bexlay_ss_hot.lib" | tr '\n' ' ')
  [[ $tt == *"signoff extract"* && $tt == *"cap = \"typ\""* && $tt != *"not applied"* ]] \
    && pass "tt header: typical extraction, matches cap typ" || fail "tt header" "$tt"
  [[ $ss == *"signoff extract"* && $ss == *"cap = \"wcs\""* && $ss == *"not applied"* ]] \
    && pass "ss_hot header: cap wcs not applied" || fail "ss_hot header" "$ss"
fi

# Output functions from the Verilog model.
good_function() {  # NAME WANT
  if ! run; then
    fail "$1" "$(head -c 300 "$TMP/out.txt")"
  elif [[ $(function_of Y) != "$2" ]]; then
    fail "$1" "function of Y '$(function_of Y)', want '$2'"
  elif [[ -n $(function_of A) || $(value A) != 0.003000 ]]; then
    fail "$1" "input A: function '$(function_of A)', capacitance '$(value A)'"
  else
    pass "$1"
  fi
}
setup cell.sp cell.spice config_v.toml; good_function "ternary with a negation" "(A & B) | (!A & !B)"
setup cell.sp cell.spice config_cellv.toml; good_function "the [[cell]] verilog over the [library] one" "(A & B) | (!A & !B)"
setup cell.sp cell.spice config_v.toml tcell_ops.v; good_function "! ~ & | ^, parentheses, a name in other case" "!(A & B) | (A ^ !B)"
setup cell.sp cell.spice config_v.toml tcell_noassign.v; good_function "an output with no assign has no function" ""
setup cell.sp cell.spice config.toml; good_function "no verilog setting, no function" ""

# --no-layout: no LEF, no extraction, no area, no capacitance.
setup cell.sp cell.spice config_v.toml; rm "$TMP/w/build/lef/tcell.lef" "$TMP/w/build/extracted/tcell.spice"
if ! run --no-layout tcell; then
  fail "--no-layout tcell" "$(head -c 300 "$TMP/out.txt")"
elif grep -q "area :" "$LIB" || grep -q "capacitance :" "$LIB"; then
  fail "--no-layout tcell" "area or capacitance written: $(grep -E "area :|capacitance :" "$LIB" | head -2)"
elif ! grep -q "No layout yet, so no area and no pin capacitance: tcell." "$LIB"; then
  fail "--no-layout tcell" "the header does not name the cell"
elif [[ $(function_of Y) != "(A & B) | (!A & !B)" || $(direction A) != input ]]; then
  fail "--no-layout tcell" "Y '$(function_of Y)', A '$(direction A)'"
else
  pass "--no-layout tcell: no area, no capacitance, header says so"
fi

expect_fail() {  # NAME FRAGMENT...
  local name=$1; shift
  if run; then
    fail "$name" "exit status 0"
    return
  fi
  for fragment in "$@"; do
    if ! grep -qF -- "$fragment" "$TMP/out.txt"; then
      fail "$name" "message lacks '$fragment': $(head -c 300 "$TMP/out.txt")"
      return
    fi
  done
  if [[ -e $TMP/w/out/bexlay_tt.lib ]]; then
    fail "$name" "a Liberty was written"
  else
    pass "$name"
  fi
}
setup; rm "$TMP/w/build/extracted/tcell.spice"
expect_fail "missing extraction" "cannot read"
setup; sed -i 's/^Cw2 .*/&\nCw9 A/' "$TMP/w/build/extracted/tcell.spice"
expect_fail "garbled capacitor line" "capacitor line not understood"
setup; sed -i 's/^Cw2 .*/&\nCw9 A VEE 1f/' "$TMP/w/build/extracted/tcell.spice"
expect_fail "capacitor value with a SPICE suffix" "capacitor line not understood"
setup; sed -i '/^Cw1/d' "$TMP/w/build/extracted/tcell.spice"
expect_fail "input pin with no capacitor" "no capacitance on pin B"
setup; sed -i 's/^Cw1 .*/Cw1 A B 0/' "$TMP/w/build/extracted/tcell.spice"
expect_fail "input pin whose capacitors add up to 0" "no capacitance on pin B"
for bad in nan inf -inf NaN -2e-15; do
  setup; sed -i "s/^Cw2 .*/&\nCw9 B VEE $bad/" "$TMP/w/build/extracted/tcell.spice"
  expect_fail "capacitor value $bad" "tcell.spice" "Cw9" "not a finite capacitance of 0 or more"
done
setup; sed -i 's/^\.subckt tcell/.subckt other/' "$TMP/w/build/extracted/tcell.spice"
expect_fail "extraction without .subckt tcell" "tcell.spice" "no .subckt tcell"
setup; sed -i 's/^Cw2 .*/&\nCw9 A VEE 1e-15 m=2/' "$TMP/w/build/extracted/tcell.spice"
expect_fail "capacitor line with a fifth word" "capacitor line not understood"
setup; sed -i '/PININFO/d' "$TMP/w/cells/tcell.sp"
expect_fail "netlist without a PININFO line" "cells/tcell.sp" "no *.PININFO line"
setup no_subckt.sp
expect_fail "netlist without .subckt tcell" "cells/tcell.sp" "no .subckt tcell"
setup no_direction.sp
expect_fail "port without a direction" "cells/tcell.sp" "port B has no direction"
setup not_a_port.sp
expect_fail "PININFO name that is no port" "cells/tcell.sp" "C is not a port"
setup two_directions.sp
expect_fail "pin given two directions" "cells/tcell.sp" "pin A" "two directions"
setup twice_port.sp
expect_fail "port given twice (case-blind)" "cells/tcell.sp" "port a" "twice"

# Verilog models that must fail; each a copy of tcell.v with one change.
vsetup() {  # SED-SCRIPT: tcell.v changed by it
  setup cell.sp cell.spice config_v.toml
  sed -i "$1" "$TMP/w/verilog/tcell.v"
  if cmp -s "$TMP/w/verilog/tcell.v" "$CASES/tcell.v"; then fail "vsetup" "'$1' changed nothing"; fi
}
setup cell.sp cell.spice config_v.toml; rm "$TMP/w/verilog/tcell.v"
expect_fail "missing Verilog model" "cannot read" "verilog/tcell.v"
vsetup 's/module tcell/module other/'; expect_fail "no module tcell" "verilog/tcell.v" "no module tcell"
vsetup 's/(VCC, VEE, A, B, Y)/(VCC, VEE, B, A, Y)/'; expect_fail "Verilog ports in another order" "has the ports VCC VEE B A Y; the netlist has VCC VEE A B Y"
vsetup 's/(VCC, VEE, A, B, Y)/(VCC, VEE, A, Y)/; /input B;/d'; expect_fail "a Verilog port missing" "has the ports VCC VEE A Y"
vsetup 's/input B;/inout B;/'; expect_fail "a direction other than the netlist's" "port B is B here and I in the netlist"
vsetup '/input B;/d'; expect_fail "a port with no direction" "port B has no direction"
vsetup 's/A ? B : ~B/A ? Y : ~B/'; expect_fail "an output in an expression" "Y in the expression is no input"
vsetup 's/A ? B : ~B/A ? C : ~B/'; expect_fail "an unknown name in an expression" "C in the expression is no input"
vsetup 's/A ? B : ~B/A ? B :/'; expect_fail "an expression cut short" "expression not understood"
vsetup "s/A ? B : ~B/A ? B : 1'b0/"; expect_fail "a constant in an expression" "expression not understood"
vsetup 's/A ? B : ~B/A[0] \& B/'; expect_fail "a bit select in an expression" "expression not understood"
vsetup 's/assign Y = /assign A = /'; expect_fail "an assign to an input" "assign to A, which is no output"
vsetup 's/^\(  assign Y = .*\)$/\1\n  assign Y = A;/'; expect_fail "an output assigned twice" "Y assigned twice"
vsetup 's/^  output Y;$/  output Y;\n  wire n1;/'; expect_fail "a statement not read" "statement not understood: wire n1"
# Three-state outputs: ENABLE ? VALUE : 1'bz and ENABLE ? 1'bz : VALUE.
three_state_of() { sed -n "/ pin ($1)/,/}/p" "$LIB" | sed -n 's/.*three_state : "\(.*\)";/\1/p'; }
good_three_state() {  # NAME PIN FUNCTION THREE_STATE CAPACITANCE
  if ! run; then
    fail "$1" "$(head -c 300 "$TMP/out.txt")"
  elif [[ $(function_of "$2") != "$3" || $(three_state_of "$2") != "$4" ]]; then
    fail "$1" "$2: function '$(function_of "$2")' (want '$3'), three_state '$(three_state_of "$2")' (want '$4')"
  elif [[ $(value "$2") != "$5" || $(direction "$2") != output ]]; then
    fail "$1" "$2: capacitance '$(value "$2")' (want $5), direction '$(direction "$2")'"
  else
    pass "$1"
  fi
}
# Is THREE_STATE (a Liberty function of ! & | and parentheses) 1 exactly
# where WANT (a Python expression over the same names) is?
same_truth() {  # THREE_STATE WANT NAME...
  python3 - "$@" <<'PY'
import itertools, re, sys
liberty, want, names = sys.argv[1], sys.argv[2], sys.argv[3:]
if not liberty or re.search(r"[^A-Za-z0-9_!&|() ]", liberty):
    sys.exit(1)
python = liberty.replace("!", " not ").replace("&", " and ").replace("|", " or ")
for levels in itertools.product((False, True), repeat=len(names)):
    env = dict(zip(names, levels))
    if bool(eval(python, {}, env)) != bool(eval(want, {}, env)):
        sys.exit(1)
PY
}
setup cell.sp cell.spice config_v.toml tcell_tri.v
good_three_state "B ? A : 1'bz: function A, three_state !B, Y's capacitance 3 fF" Y "A" "!B" 0.003000
if [[ -f $LIB && $(value A) == 0.003000 && $(value B) == 0.002000 && -z $(three_state_of A)$(three_state_of B) ]]; then
  pass "three-state cell: the inputs keep their capacitance and have no three_state"
else
  fail "three-state cell: the inputs" "A '$(value A)', B '$(value B)', three_state '$(three_state_of A)$(three_state_of B)'"
fi
setup cell.sp cell.spice config_v.toml tcell_tri_n.v
good_three_state "B ? 1'bz : A: function A, three_state B" Y "A" "B" 0.003000
vsetup "s/A ? B : ~B/~b ? A : 1'bz/"
good_three_state "~b ? A : 1'bz: three_state B (spelt as the netlist does)" Y "A" "B" 0.003000
vsetup "s/A ? B : ~B/B ? (A ^ B) : 1'bz/"
good_three_state "B ? (A ^ B) : 1'bz: function A ^ B, three_state !B" Y "A ^ B" "!B" 0.003000
setup tri.sp tri.spice config_v.toml tri_and.v
good_three_state "(S0 & S1) ? A : 1'bz: three_state !(S0 & S1)" Y "A" "!(S0 & S1)" 0.004000
good_three_state "!(S0 & S1) ? 1'bz : ~A: function !A, three_state !(S0 & S1)" Y_N "!A" "!(S0 & S1)" 0.005000
if [[ -f $LIB ]] && same_truth "$(three_state_of Y)" "not (S0 and S1)" S0 S1 && same_truth "$(three_state_of Y_N)" "not (S0 and S1)" S0 S1; then
  pass "three_state of Y and Y_N is 1 exactly where S0 & S1 is 0 (all four levels)"
else
  fail "three_state of the compound enable" "Y '$(three_state_of Y)', Y_N '$(three_state_of Y_N)'"
fi
setup tri.sp tri.spice config_v.toml tri_and.v; sed -i "s/(S0 \& S1) ? A : 1'bz/(S0 \& S1) ? 1'bz : A/" "$TMP/w/verilog/tcell.v"
good_three_state "(S0 & S1) ? 1'bz : A: three_state S0 & S1" Y "A" "S0 & S1" 0.004000
if [[ -f $LIB ]] && same_truth "$(three_state_of Y)" "S0 and S1" S0 S1; then
  pass "three_state S0 & S1 is 1 exactly where S0 and S1 are both 1"
else
  fail "three_state S0 & S1" "Y '$(three_state_of Y)'"
fi
vsetup "s/A ? B : ~B/1'bz \& A/"; expect_fail "1'bz & A fails" "1'bz is understood only as ENABLE ? VALUE : 1'bz or ENABLE ? 1'bz : VALUE"
vsetup "s/A ? B : ~B/A ? 1'bz : 1'bz/"; expect_fail "A ? 1'bz : 1'bz fails" "1'bz is understood only as ENABLE ? VALUE : 1'bz or ENABLE ? 1'bz : VALUE"
vsetup "s/A ? B : ~B/A ? B : 1'bz | A/"; expect_fail "A ? B : 1'bz | A fails" "1'bz is understood only as"
vsetup "s/A ? B : ~B/1'bz/"; expect_fail "a bare 1'bz fails" "1'bz is understood only as"
setup cell.sp cell.spice config_v.toml tcell_tri.v; sed -i '/^Cw2/d' "$TMP/w/build/extracted/tcell.spice"
expect_fail "three-state output with no capacitor fails as an input does" "tcell.spice: no capacitance on pin Y"
setup cell.sp cell.spice config_v.toml tcell_tri.v; sed -i 's/^Cw2 .*/Cw2 Y VEE 0/' "$TMP/w/build/extracted/tcell.spice"
expect_fail "three-state output whose capacitors add up to 0 fails as an input does" "tcell.spice: no capacitance on pin Y"
setup tri.sp tri.spice config_v.toml tri_and.v; sed -i '/^Cw4/d' "$TMP/w/build/extracted/tcell.spice"
expect_fail "the second three-state output (Y_N) with no capacitor fails" "tcell.spice: no capacitance on pin Y_N"

setup
if (cd "$TMP/w" && python3 "$ROOT/scripts/function_lib.py" --config "$CONFIG" --out-dir out --no-layout other >"$TMP/out.txt" 2>&1); then
  fail "--no-layout of a cell not listed" "exit status 0"
elif ! grep -qF -- "--no-layout other: no such cell" "$TMP/out.txt"; then
  fail "--no-layout of a cell not listed" "$(head -c 300 "$TMP/out.txt")"
else
  pass "--no-layout of a cell not listed fails"
fi

# Measured tables: txor with its data file lib/char/txor.json.
csetup() {  # [CONFIG]
  rm -rf "$TMP/w" && mkdir -p "$TMP/w/cells" "$TMP/w/build/lef" "$TMP/w/build/extracted" "$TMP/w/verilog" "$TMP/w/lib/char"
  cp "$CASES/txor.sp" "$TMP/w/cells/txor.sp"
  cp "$CASES/cell.lef" "$TMP/w/build/lef/txor.lef"
  cp "$CASES/txor.spice" "$TMP/w/build/extracted/txor.spice"
  cp "$CASES/txor.v" "$TMP/w/verilog/txor.v"
  cp "$CASES/txor.json" "$TMP/w/lib/char/txor.json"
  CONFIG=$CASES/${1:-config_char.toml}
}
jedit() {  # PYTHON: changes d, the data file's JSON
  python3 -c "import json; p='$TMP/w/lib/char/txor.json'; d=json.load(open(p)); $1; json.dump(d, open(p, 'w'))"
}
csetup
if ! run; then
  fail "measured tables" "$(head -c 300 "$TMP/out.txt")"
else
  ok=1
  for want in 'capacitance : 0.005000;' 'capacitance : 0.006100;' 'cell_leakage_power : 1015;' 'value : 1030;' \
              'when : "S";' 'when : "!A";' 'related_pin : "S";' 'timing_sense : negative_unate;' 'max_capacitance : 0.02;' \
              'values ("0.01, 0.0105", \' '"0.011, 0.0115");' 'index_1 ("0.02, 0.08");' 'lu_table_template (txor_delay) {' \
              'power_lut_template (txor_energy) {' 'rise_power (scalar) {' 'values ("-0.003, -0.0025", \' \
              'function : "A ^ S";' 'txor: timing, internal power, leakage'; do
    grep -qF -- "$want" "$LIB" || { fail "measured tables" "no '$want' in the Liberty"; ok=0; break; }
  done
  if [[ $ok == 1 ]]; then
    [[ $(grep -c 'timing () {' "$LIB") == 4 && $(grep -c 'leakage_power () {' "$LIB") == 4 \
       && $(grep -c 'internal_power () {' "$LIB") == 8 ]] \
      && pass "measured tables: capacitance, 4 timing groups split by when, power, leakage, templates" \
      || fail "measured tables" "timing $(grep -c 'timing () {' "$LIB"), leakage $(grep -c 'leakage_power () {' "$LIB"), internal_power $(grep -c 'internal_power () {' "$LIB")"
  fi
fi
csetup; sed -i 's/^\.ends txor/Cw5 A S 1e-16\n&/' "$TMP/w/build/extracted/txor.spice"
expect_fail "a stale netlist hash" "lib/char/txor.json was measured on another netlist of txor" "run make characterise"
csetup; sed -i '1i * a new comment line' "$TMP/w/build/extracted/txor.spice"
if run && grep -q 'timing () {' "$LIB"; then pass "a new comment in the netlist keeps its hash"; else fail "a new comment in the netlist" "$(head -c 300 "$TMP/out.txt")"; fi
csetup config_char_fixture.toml; cp "$CASES/cell.sp" "$TMP/w/cells/tcell.sp"; cp "$CASES/cell.lef" "$TMP/w/build/lef/tcell.lef"
cp "$CASES/cell.spice" "$TMP/w/build/extracted/tcell.spice"
expect_fail "a fixture cell's netlist with no hash" "another netlist of tcell" "run make characterise"
csetup; head -c 300 "$CASES/txor.json" >"$TMP/w/lib/char/txor.json"
expect_fail "a garbled data file" "lib/char/txor.json: not JSON"
csetup; jedit 'd["cell"] = "other"'
expect_fail "another cell's data file" "not a data file of txor"
csetup; jedit 'del d["corners"]["tt"]["arcs"][3]'
expect_fail "a missing arc" "corner tt: arc S -> Y (negative_unate, when A) is missing" "run make characterise"
csetup; jedit 'd["corners"]["tt"]["arcs"].append(dict(d["corners"]["tt"]["arcs"][0], when=None))'
expect_fail "an arc the function does not have" "arc A -> Y (positive_unate, when None) is none that the function of txor has"
csetup config_char2.toml
expect_fail "a missing corner" "corner ss is missing" "run make characterise"
csetup; jedit 'd["corners"]["tt"]["vdd"] = 1.44'
expect_fail "a corner measured at another vdd" "corner tt was measured at 1.44 V"
csetup; jedit 'del d["corners"]["tt"]["arcs"][0]["cell_fall"][1]'
expect_fail "a table of the wrong shape" "cell_fall of A -> Y (positive_unate, when !S) is not 2 rows of 2 numbers"
csetup; jedit 'd["corners"]["tt"]["pins"]["A"]["rise_power_pj"] = None; d["corners"]["tt"]["pins"]["A"]["fall_power_pj"] = None'
if run && ! awk '/pin \(A\)/,/^    }/' "$LIB" | grep -q 'internal_power' && awk '/pin \(S\)/,/^    }/' "$LIB" | grep -q 'internal_power'; then
  pass "an input with no quiet trial (both energies null) gets no internal_power; the others keep theirs"
else
  fail "an input with no quiet trial" "$(head -c 300 "$TMP/out.txt")"
fi
csetup; jedit 'd["corners"]["tt"]["pins"]["A"]["rise_power_pj"] = None'
expect_fail "one input energy null, the other a number" "no rise_power_pj and fall_power_pj of A"
csetup; jedit 'del d["corners"]["tt"]["pins"]["A"]["rise_power_pj"]; d["corners"]["tt"]["pins"]["A"]["fall_power_pj"] = None'
expect_fail "an input energy missing, the other null" "no rise_power_pj and fall_power_pj of A"
csetup; jedit 'd["corners"]["tt"]["arcs"][1]["rise_power"][0][1] = float("nan")'
expect_fail "a NaN in a table" "rise_power of A -> Y (negative_unate, when S) is not 2 rows of 2 numbers"
csetup; jedit 'd["corners"]["tt"]["arcs"][2]["fall_transition"][1][0] = 0'
expect_fail "a transition of 0" "fall_transition of S -> Y (positive_unate, when !A) holds a transition of 0 or less"
# At a slew of 0.02 ns the input's edge lasts 0.0333 ns and begins 0.01667 ns before its 50 %.
csetup; jedit 'd["corners"]["tt"]["arcs"][0]["cell_rise"][0][0] = -0.0168'
expect_fail "a delay just before its input's edge begins" "cell_rise of A -> Y (positive_unate, when !S) holds a delay that comes before its input's edge begins"
csetup; jedit 'd["corners"]["tt"]["arcs"][0]["cell_rise"][0][0] = -0.0166'
if run && grep -qF 'values ("-0.0166, 0.0105", \' "$LIB"; then pass "a negative delay just after its input's edge begins"; else fail "a negative delay just after its input's edge begins" "$(head -c 300 "$TMP/out.txt")"; fi
csetup; jedit 'del d["corners"]["tt"]["pins"]["A_N"]'
expect_fail "a pin with no capacitance" "corner tt: no capacitance of A_N"
csetup; jedit 'd["corners"]["tt"]["leakage"].pop()'
expect_fail "three leakage states of four" "leakage is not 4 states"
csetup; rm "$TMP/w/build/extracted/txor.spice" "$TMP/w/build/lef/txor.lef"
if ! run --no-layout txor; then
  fail "--no-layout txor with a data file" "$(head -c 300 "$TMP/out.txt")"
elif grep -q "timing ()" "$LIB" || grep -q "capacitance :" "$LIB"; then
  fail "--no-layout txor with a data file" "timing or capacitance written"
else
  pass "--no-layout txor: its data file is not read"
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
