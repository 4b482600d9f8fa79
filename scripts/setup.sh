#!/usr/bin/env bash
# Set-up on a fresh machine of the project's kind: Debian packages the build
# and tests use, then a check that the EDA tools and the kit are where the
# Makefile expects them. Safe to run again.
set -euo pipefail
apt_packages=(cmake g++ make nlohmann-json3-dev catch2 rsync)
missing=()
for p in "${apt_packages[@]}"; do
  dpkg -s "$p" >/dev/null 2>&1 || missing+=("$p")
done
if ((${#missing[@]})); then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
status=0
for tool in signoff klayout xschem ngspice magic netgen; do
  if ! command -v "$tool" >/dev/null; then echo "setup: $tool not on PATH" >&2; status=1; fi
done
[[ -d $PDK_ROOT/ihp-sg13g2 ]] || { echo "setup: no kit at $PDK_ROOT/ihp-sg13g2" >&2; status=1; }
# xschem wants its user folder; an empty HOME has none.
mkdir -p "${HOME:-/root}/.xschem"
exit $status
