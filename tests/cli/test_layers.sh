#!/usr/bin/env bash
# The module floors of src/: each folder includes only the folders below it.
#   floor 0: geom, netlist, frame, io (paths)
#   floor 1: gds (geom), rules (io)
#   floor 2: layout (the cell under construction: gds, geom, rules)
#   floor 3: device (layout, gds, netlist, rules), route (layout, rules), lef (frame, gds, io)
#   floor 4: place (device, frame, layout)
#   floor 2: ring (frame, gds, geom, netlist, io: the guard-ring check reads a GDS)
#   floor 5: synth (all of the above but lef and ring)
# A folder of src/ that is not in the table fails, and so does an include of
# a folder that is not below it. Prints one line per folder and a last line
# "N passed, M failed".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
declare -A ALLOWED=(
  [geom]="" [netlist]="" [frame]="" [io]=""
  [rules]="io"
  [gds]="geom"
  [layout]="gds geom rules"
  [device]="layout gds geom netlist rules"
  [route]="layout geom rules"
  [lef]="frame gds geom io"
  [place]="device frame layout gds geom netlist rules"
  [ring]="frame gds geom netlist io"
  [synth]="place device route layout frame gds geom netlist rules io"
)
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
dirs=("$ROOT"/src/*/)
[[ ${#dirs[@]} -gt 0 && -d ${dirs[0]} ]] || fail "src" "no module folders under $ROOT/src"
for d in "${dirs[@]}"; do
  m=$(basename "$d")
  if [[ ! -v ALLOWED[$m] ]]; then
    fail "$m" "src/$m is not in the table of floors"
    continue
  fi
  bad=""
  while IFS= read -r used; do
    [[ -z $used || $used == "$m" ]] && continue
    [[ " ${ALLOWED[$m]} " == *" $used "* ]] || bad+=" $used"
  done < <(grep -ho '#include "[A-Za-z_]*/' "$d"* 2>/dev/null | sed 's/#include "//; s#/$##' | sort -u)
  if [[ -n $bad ]]; then fail "$m" "includes a folder that is not below it:$bad"; else pass "$m"; fi
done
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
