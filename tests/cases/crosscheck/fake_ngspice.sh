#!/usr/bin/env bash
# Stands in for ngspice in tests/cli/test_crosscheck.sh: `fake_ngspice.sh -b DECK`
# prints the deck's lines that start with "*> " (without the mark) on stdout,
# those that start with "*2> " on stderr, sleeps N s for a line "*sleep N",
# and exits with the status given on a line "*exit N" (default 0). Like
# ngspice with the IHP kit, it complains when its working directory has no
# .spiceinit or PDK is not ihp-sg13g2.
deck=$2
[[ -f .spiceinit ]] || echo "Error: no .spiceinit in $PWD" >&2
[[ ${PDK:-} == ihp-sg13g2 ]] || echo "Error: PDK is '${PDK:-}', not ihp-sg13g2" >&2
[[ -f $deck ]] || { echo "Error: cannot open $deck" >&2; exit 1; }
sed -n 's/^\*> //p' "$deck"
sed -n 's/^\*2> //p' "$deck" >&2
pause=$(sed -n 's/^\*sleep //p' "$deck")
[[ -n $pause ]] && sleep "$pause"
status=$(sed -n 's/^\*exit //p' "$deck")
exit "${status:-0}"
