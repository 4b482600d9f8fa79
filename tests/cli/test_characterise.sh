#!/usr/bin/env bash
# The measurement code of scripts/characterise.py (its `measure` command) on
# written waveforms (tests/cases/characterise, wrdata form: a header of
# vector names, then time and values; 0 to 300 ps in 5 ps steps). In each,
# A is the input: it ramps between 1.15 and 1.40 V from 50 to 150 ps (50 %
# at 100 ps; its edge begins, 1 % of its swing, at 51 ps). Y is the output,
# judged against the window 1.27 .. 1.33 V (highest 0, lowest 1).
#   - rise_ok: Y rises 100 to 200 ps: delay 50 ps, transition 60 ps (20 %
#     at 120, 80 % at 180); i(va) delivers 2 uA from 50 to 150 ps and 1 uA
#     standing: 0.0975 fC from 50 ps, less the standing current (1 uA over
#     97.5 ps, the step sampled at 145 and 150 ps)
#   - fall_ok: A falls; Y falls 120 to 170 ps: delay 45 ps, transition 30 ps
#   - rise_lead, fall_lead: Y's 50 % at 52 ps, just after A's edge begins
#     (51 ps): a delay of -48 ps is taken (a common-mode shift can put it
#     there, docs/liberty.md)
#   - each of these fails with a message: rise_early and fall_early (Y's
#     50 % at 50 ps, just before A's edge begins: both edge orders), a
#     vector missing (missing: v(y_n) and no v(y)), a value that is no
#     number (garbled), a nan (nan), a row short of a value (short_row), a
#     run that stops at 190 ps of 300 (cut), two crossings of 50 % (glitch:
#     Y dips back under it from 160 to 180 ps), an output that does not
#     cross its window (stays), a rising edge asked of a falling output
#   - pin_rc_rise, pin_rc_fall (written by make_pin_rc.py there): the input
#     pin's current is 6 fF x dv/dt
#     plus a standing current over 20 kOhm; pin_charge gives 1.5 fC (and
#     -1.5 fC), charge() 0.75 fC; a pin charge over no edge and a missing
#     current vector fail
#   - the arcs that characterise.py measures for cmux2_x1 (its configuration
#     in signoff/bexlay.toml and verilog/cmux2_x1.v; needs `make cells` for
#     build/extracted/cmux2_x1.spice): 8, each S0 arc split by when
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/characterise
TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_characterise.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

measure() {  # FILE IN-EDGE OUT-EDGE [more options]
  local file=$1 in=$2 out=$3; shift 3
  python3 "$ROOT/scripts/characterise.py" measure --wave "$CASES/$file" --in A --out Y --in-levels 1.15 1.40 \
    --in-edge "$in" --out-edge "$out" --window 1.27 1.33 --until 3e-10 "$@" >"$TMP/out.txt" 2>&1
}
value() { sed -n "s/^$1 //p" "$TMP/out.txt"; }

good() {  # NAME FILE IN OUT DELAY TRANSITION [CHARGE]
  local name=$1 file=$2 in=$3 out=$4 delay=$5 slew=$6 q=${7:-}
  if [[ -n $q ]]; then measure "$file" "$in" "$out" --current 'i(va)' --from 5e-11; else measure "$file" "$in" "$out"; fi
  if [[ $? -ne 0 ]]; then
    fail "$name" "$(head -c 300 "$TMP/out.txt")"
  elif [[ $(value delay_ps) != "$delay" || $(value transition_ps) != "$slew" || $(value charge_fc) != "$q" ]]; then
    fail "$name" "delay '$(value delay_ps)' transition '$(value transition_ps)' charge '$(value charge_fc)', want $delay $slew '$q'"
  else
    pass "$name"
  fi
}
good "rising output: delay, transition, charge" rise_ok.txt rise rise 50.0000 60.0000 0.097500
good "falling output: delay, transition, charge" fall_ok.txt fall fall 45.0000 30.0000 0.097500
good "rising output just after the input's edge begins" rise_lead.txt rise rise -48.0000 60.0000
# pin_charge on a pin with a standing current: pin_rc_rise / pin_rc_fall
# carry i(va) = 6 fF x dv/dt + v(a) - 1.275 V over 20 kOhm (a capacitor and
# a resistor to the pins' common mode, as selbuf's inputs). From 40 ps, before
# the edge: the charge into the 6 fF is 6 fF x 0.25 V = 1.5 fC (negative for
# the falling edge), while charge() (less the end current only) gives 0.75 fC.
pin_rc() {  # NAME FILE EDGE WANT-PIN WANT-PLAIN
  measure "$2" "$3" "$3" --current 'i(va)' --pin-current 'i(va)' --from 4e-11
  if [[ $? -ne 0 ]]; then fail "$1" "$(head -c 300 "$TMP/out.txt")"
  elif [[ $(value pin_charge_fc) != "$4" || $(value charge_fc) != "$5" ]]; then
    fail "$1" "pin_charge '$(value pin_charge_fc)' charge '$(value charge_fc)', want $4 and $5"
  else pass "$1"; fi
}
pin_rc "pin charge of a rising pin with a standing current: C dV alone" pin_rc_rise.txt rise 1.500000 0.750000
pin_rc "pin charge of a falling pin with a standing current: C dV alone" pin_rc_fall.txt fall -1.500000 -0.750000
measure rise_ok.txt rise rise --pin-current 'i(va)' --from 0.2e-9
if [[ $? -ne 0 ]] && grep -q "does not move" "$TMP/out.txt"; then pass "pin charge over no edge fails"
else fail "pin charge over no edge fails" "$(head -c 300 "$TMP/out.txt")"; fi
measure rise_ok.txt rise rise --pin-current 'i(vb)' --from 4e-11
if [[ $? -ne 0 ]]; then pass "pin charge of a missing current vector fails"
else fail "pin charge of a missing current vector fails" "$(head -c 300 "$TMP/out.txt")"; fi

good "falling output just after the input's edge begins" fall_lead.txt fall fall -48.0000 60.0000

bad() {  # NAME FILE IN OUT FRAGMENT...
  local name=$1 file=$2 in=$3 out=$4; shift 4
  if measure "$file" "$in" "$out"; then
    fail "$name" "exit status 0: $(tr '\n' ' ' <"$TMP/out.txt")"
    return
  fi
  for fragment in "$@"; do
    if ! grep -qF -- "$fragment" "$TMP/out.txt"; then
      fail "$name" "message lacks '$fragment': $(head -c 300 "$TMP/out.txt")"
      return
    fi
  done
  pass "$name"
}
bad "rising output's 50 % before the input's edge begins" rise_early.txt rise rise "Y crosses 50 % at 50.00 ps, before the edge of A begins at 51.00 ps"
bad "falling output's 50 % before the input's edge begins" fall_early.txt fall fall "Y crosses 50 % at 50.00 ps, before the edge of A begins at 51.00 ps"
bad "a missing vector" missing.txt rise rise "missing.txt: no vector v(y)"
bad "a value that is no number" garbled.txt rise rise "garbled.txt:21: a value is not a number"
bad "a nan" nan.txt rise rise "nan.txt: a value is not finite"
bad "a row short of a value" short_row.txt rise rise "short_row.txt:21: 2 values, the header has 3"
bad "a run that stops short" cut.txt rise rise "cut.txt: ends at 1.9e-10 s, short of 3e-10 s"
bad "two crossings of 50 %" glitch.txt rise rise "Y crosses 1.2750 V up 2 times, not once"
bad "an output that does not cross its window" stays.txt rise rise "Y goes from 1.1500 V to 1.1500 V: it does not rise across its window"
bad "a rising edge asked of a falling output" fall_ok.txt fall rise "it does not rise across its window"

# The arcs of cmux2_x1.
if ! (cd "$ROOT" && python3 scripts/characterise.py arcs --config signoff/bexlay.toml --cell cmux2_x1 >"$TMP/arcs.txt" 2>&1); then
  fail "the arcs of cmux2_x1" "$(head -c 300 "$TMP/arcs.txt")"
else
  want="A -> Y (positive_unate) side states: B=0 S0=0; B=1 S0=0
B -> Y (positive_unate) side states: A=0 S0=1; A=1 S0=1
S0 -> Y (positive_unate, when !A & B) side states: A=0 B=1
S0 -> Y (negative_unate, when A & !B) side states: A=1 B=0
A -> Y_N (negative_unate) side states: B=0 S0=0; B=1 S0=0
B -> Y_N (negative_unate) side states: A=0 S0=1; A=1 S0=1
S0 -> Y_N (positive_unate, when A & !B) side states: A=1 B=0
S0 -> Y_N (negative_unate, when !A & B) side states: A=0 B=1"
  if [[ $(cat "$TMP/arcs.txt") == "$want" ]]; then pass "the arcs of cmux2_x1: 8, each S0 arc split by when"; else fail "the arcs of cmux2_x1" "$(cat "$TMP/arcs.txt")"; fi
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
