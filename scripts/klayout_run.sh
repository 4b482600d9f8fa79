#!/usr/bin/env bash
# Runs KLayout with its own temporary folder inside a run folder:
#
#   bash scripts/klayout_run.sh RUN_DIR [klayout arguments ...]
#   bash scripts/klayout_run.sh build/pcells -zz -r scripts/export_pcells.py -rd out=build/pcells ...
#
# The kit's PCell library SG13_dev, which KLayout loads at start-up from
# KLAYOUT_PATH, writes fixed-name modules (via_stack_code_pre.py, ...) into
# the temporary folder and deletes them again. Two KLayout runs that share
# one TMPDIR break each other ("FileNotFoundError: .../via_stack_code_pre.py",
# then "PCell library SG13_dev not found"). So every KLayout run the project
# starts goes through this script:
#   - RUN_DIR is made if missing; a fresh RUN_DIR/tmp.XXXXXX is made in it
#     (never an existing folder) and is TMPDIR for KLayout;
#   - KLAYOUT_PATH is set to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout
#     (PDK_ROOT default /opt/pdk);
#   - KLayout is $KLAYOUT (default klayout);
#   - the temporary folder is removed afterwards, and KLayout's exit status
#     is this script's.
# A missing RUN_DIR argument, kit folder or klayout fails (exit 2) with a message.
set -u

die() { echo "klayout_run: $1" >&2; exit 2; }

[[ $# -ge 1 && -n $1 ]] || die "usage: klayout_run.sh RUN_DIR [klayout arguments ...]"
run_dir=$1
shift

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit_klayout=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
[[ -d $kit_klayout ]] || die "no kit KLayout folder $kit_klayout (set PDK_ROOT)"
klayout=${KLAYOUT:-klayout}
command -v "$klayout" >/dev/null 2>&1 || die "klayout not found: $klayout"

mkdir -p "$run_dir" || die "cannot make run folder $run_dir"
tmp=$(mktemp -d "$run_dir/tmp.XXXXXX") || die "cannot make a temporary folder in $run_dir"
trap 'rm -rf "$tmp"' EXIT
trap 'exit 130' INT
trap 'exit 143' TERM
trap 'exit 129' HUP

TMPDIR=$(cd "$tmp" && pwd) KLAYOUT_PATH=$kit_klayout "$klayout" "$@"
