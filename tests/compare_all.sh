#!/usr/bin/env bash
# odrin compare on the nets of tests/cases with every pair, for doc/results.md
# usage: compare_all.sh [SPEF ...]   (default: every net of tests/cases and the routed net)
# ODRIN names the binary (default target/release/odrin), OUT the folder (default build/compare_all)
set -euo pipefail
cd "$(dirname "$0")/.."
odrin=${ODRIN:-target/release/odrin}
out=${OUT:-build/compare_all}
if [ $# -gt 0 ]; then
  nets=("$@")
else
  nets=(tests/cases/net_*.spef tests/cases/routed/pins.spef)
fi
arguments=()
for spef in "${nets[@]}"; do
  arguments+=(--net "$spef")
done

[ -x "$odrin" ] || { echo "compare_all: build odrin first ($odrin)"; exit 1; }
mkdir -p "$out"
grep -v '^#' tests/cases/cells.txt | while read -r hd hdll; do
  [ -n "$hd" ] || continue
  name=${hd#sky130_fd_sc_hd__}
  echo "compare_all: $name on ${#nets[@]} nets at every shipped corner"
  "$odrin" compare --pair "$hd:$hdll" "${arguments[@]}" -o "$out/$name" > "$out/$name.txt"
  grep -E "worst stage delay departure" "$out/$name.txt"
done

# the worst departures per pair and corner, as a Markdown table
echo
echo "| Pair | Corner | hd stage (dmp) | hd slew (dmp) | hdll stage (dmp) | hdll slew (dmp) | hd stage (arnoldi) | hd slew (arnoldi) | hdll stage (arnoldi) | hdll slew (arnoldi) |"
echo "|---|---|---|---|---|---|---|---|---|---|"
grep -v '^#' tests/cases/cells.txt | while read -r hd hdll; do
  [ -n "$hd" ] || continue
  name=${hd#sky130_fd_sc_hd__}
  for corner in tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95; do
    row="| $name | $corner |"
    for calculator in dmp_ceff_elmore arnoldi; do
      for cell in "$hd" "$hdll"; do
        line=$(grep -F "$cell at $corner with $calculator:" "$out/$name.txt")
        stage=$(sed -E 's/.*worst stage delay departure ([-+0-9.]+%).*/\1/' <<< "$line")
        slew=$(sed -E 's/.*worst slew departure ([-+0-9.]+%).*/\1/' <<< "$line")
        row="$row $stage | $slew |"
      done
    done
    echo "$row"
  done
done
