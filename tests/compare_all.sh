#!/usr/bin/env bash
# odrin compare on the nets of tests/cases with every pair, for doc/results.md
set -euo pipefail
cd "$(dirname "$0")/.."
odrin=target/release/odrin
nets=(tests/cases/net_*.spef tests/cases/routed/pins.spef)
arguments=()
for spef in "${nets[@]}"; do
  arguments+=(--net "$spef")
done

[ -x "$odrin" ] || { echo "compare_all: build odrin first ($odrin)"; exit 1; }
mkdir -p build/compare_all
grep -v '^#' tests/cases/cells.txt | while read -r hd hdll; do
  [ -n "$hd" ] || continue
  name=${hd#sky130_fd_sc_hd__}
  echo "compare_all: $name on ${#nets[@]} nets at every shipped corner"
  "$odrin" compare --pair "$hd:$hdll" "${arguments[@]}" -o "build/compare_all/$name" > "build/compare_all/$name.txt"
  grep -E "worst stage delay departure" "build/compare_all/$name.txt"
done
