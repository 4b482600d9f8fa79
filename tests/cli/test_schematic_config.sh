#!/usr/bin/env bash
# scripts/schematic_config.py on hand-written inputs (tests/cases/schematic_config):
#   - writes kind "models" with the kit of the configuration (in it, or in
#     its include); [library] cells are the held-apart cells (tmux, tbuf)
#     with the schematic and verilog patterns; every corner is copied with
#     its keys (params too) and lib set to LIB-DIR/bexlay_CORNER.lib; each
#     cell of the configuration's [library] cells (bias, ringend) gets a
#     [[cell]] with only a name; every [[bench]] is copied with its keys;
#     the held-apart text follows as it stands; the output parses as TOML
#   - each of these fails with a message and writes nothing: a missing
#     configuration or cells file, TOML that does not parse, no [[corner]],
#     a corner with no name, a cells file with no [[cell]] or another key,
#     a [[cell]] with no name, a cell named twice, a held-apart cell already
#     in [library] cells, no kit anywhere, a corner value of a kind not copied
# Prints one line per case and a last line "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=tests/cases/schematic_config
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_schematic_config.XXXXXX") || { echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT
cd "$ROOT" || { echo "0 passed, 1 failed"; exit 1; }
OUT=$TMP/out/scratch.toml
run() {  # CONFIG CELLS
  rm -rf "$TMP/out"
  python3 scripts/schematic_config.py --config "$1" --cells "$2" --lib-dir build/s/lib --out "$OUT" >"$TMP/msg.txt" 2>&1
}
# facts: one line of facts about the written configuration, by tomllib
facts() {
  python3 - "$OUT" <<'EOF'
import sys, tomllib
c = tomllib.load(open(sys.argv[1], "rb"))
lib = c["library"]
print("kind", c["kind"], "kit", c["kit"])
print("cells", lib["cells"], lib["schematic"], lib["verilog"])
for k in c["corner"]:
    print("corner", sorted(k.items()))
print("entries", [(e["name"], sorted(e)) for e in c.get("cell", [])])
print("benches", [sorted(b.items()) for b in c.get("bench", [])])
EOF
}

if ! run $CASES/config.toml $CASES/cells.toml; then
  fail "good inputs" "$(head -c 300 "$TMP/msg.txt")"
elif ! facts >"$TMP/facts.txt" 2>&1; then
  fail "output parses as TOML" "$(head -c 300 "$TMP/facts.txt")"
else
  pass "output parses as TOML"
  grep -qx "kind models kit ihp-sg13g2" "$TMP/facts.txt" && pass "kind models, the kit" || fail "kind models, the kit" "$(head -1 "$TMP/facts.txt")"
  grep -qxF "cells ['tmux', 'tbuf'] build/xschem/{cell}.spice verilog/{cell}.v" "$TMP/facts.txt" \
    && pass "held-apart cells with schematic and verilog" || fail "library" "$(grep ^cells "$TMP/facts.txt")"
  grep -qxF "corner [('hbt', 'typ'), ('lib', ['build/s/lib/bexlay_tt.lib']), ('name', 'tt'), ('process', 'tt'), ('temp', 27), ('vdd', 1.6)]" "$TMP/facts.txt" \
    && pass "corner tt copied, lib replaced" || fail "corner tt" "$(grep "'tt'" "$TMP/facts.txt")"
  grep -qxF "corner [('hbt', 'wcs'), ('lib', ['build/s/lib/bexlay_ss_hot.lib']), ('name', 'ss_hot'), ('params', {'vx': 0.5}), ('process', 'ss'), ('temp', 125), ('vdd', 1.44)]" "$TMP/facts.txt" \
    && pass "corner ss_hot copied with params" || fail "corner ss_hot" "$(grep "ss_hot" "$TMP/facts.txt")"
  grep -qxF "entries [('bias', ['name']), ('ringend', ['name']), ('tmux', ['bias', 'fixture', 'levels', 'name', 'ports']), ('tbuf', ['name', 'ports'])]" "$TMP/facts.txt" \
    && pass "bias and ringend by name only; held-apart entries as they stand" || fail "entries" "$(grep ^entries "$TMP/facts.txt")"
  grep -qxF "benches [[('as_printed', ['vbc_fwd_max']), ('deck', 'benches/headroom.sp'), ('name', 'headroom'), ('post', 'python3 scripts/headroom_post.py')]]" "$TMP/facts.txt" \
    && pass "[[bench]] copied" || fail "[[bench]] copied" "$(grep ^benches "$TMP/facts.txt")"
  grep -qF "# Held-apart [[cell]] entries" "$OUT" && pass "the held-apart text as it stands" || fail "the held-apart text" "its comment is missing"
fi
if run $CASES/config_include.toml $CASES/cells.toml && facts >"$TMP/facts.txt" 2>&1 && grep -qx "kind models kit ihp-sg13g2" "$TMP/facts.txt"; then
  pass "the kit from the include"
else
  fail "the kit from the include" "$(head -c 300 "$TMP/msg.txt") $(head -1 "$TMP/facts.txt")"
fi

expect_fail() {  # NAME CONFIG CELLS FRAGMENT
  if run "$2" "$3"; then fail "$1" "exit status 0"
  elif ! grep -qF -- "$4" "$TMP/msg.txt"; then fail "$1" "message lacks '$4': $(head -c 300 "$TMP/msg.txt")"
  elif [[ -e $OUT ]]; then fail "$1" "a configuration was written"
  else pass "$1"; fi
}
bad() {  # FILE-NAME TEXT: a file in $TMP
  printf '%b' "$2" >"$TMP/$1"
}
expect_fail "missing configuration" "$TMP/none.toml" $CASES/cells.toml "cannot read"
expect_fail "missing cells file" $CASES/config.toml "$TMP/none.toml" "cannot read"
bad garbled.toml '[[cell]\nname = "x"\n'
expect_fail "cells file that does not parse" $CASES/config.toml "$TMP/garbled.toml" "garbled.toml"
bad nocorner.toml 'kit = "ihp-sg13g2"\n[library]\ncells = ["bias"]\n'
expect_fail "no [[corner]]" "$TMP/nocorner.toml" $CASES/cells.toml "no [[corner]]"
bad noname.toml 'kit = "ihp-sg13g2"\n[[corner]]\nvdd = 1.6\n'
expect_fail "a corner with no name" "$TMP/noname.toml" $CASES/cells.toml "no usable name"
bad nokit.toml '[[corner]]\nname = "tt"\nvdd = 1.6\n'
expect_fail "no kit anywhere" "$TMP/nokit.toml" $CASES/cells.toml "no kit"
bad table.toml 'kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nparams = { a = "text" }\n'
expect_fail "a corner value of a kind not copied" "$TMP/table.toml" $CASES/cells.toml "a value of a kind not copied"
bad empty.toml '# nothing\n'
expect_fail "cells file with no [[cell]]" $CASES/config.toml "$TMP/empty.toml" "only [[cell]] entries are read"
bad other.toml '[[cell]]\nname = "x"\n[library]\ncells = ["x"]\n'
expect_fail "cells file with another key" $CASES/config.toml "$TMP/other.toml" "holds library"
bad nameless.toml '[[cell]]\nports = "A Y"\n'
expect_fail "a [[cell]] with no name" $CASES/config.toml "$TMP/nameless.toml" "a [[cell]] with no name"
bad listed.toml '[[cell]]\nname = "ringend"\n'
expect_fail "a held-apart cell already in [library] cells" $CASES/config.toml "$TMP/listed.toml" "ringend is in [library] cells"
bad twice.toml '[[cell]]\nname = "x"\n[[cell]]\nname = "x"\n'
expect_fail "a cell named twice" $CASES/config.toml "$TMP/twice.toml" "x named twice"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
