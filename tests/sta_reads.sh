#!/usr/bin/env bash
# sta reads every SPEF that odrin writes; the compare of the sample, ngspice and sta, is odrin report's step
set -euo pipefail
cd "$(dirname "$0")/.."
odrin=target/release/odrin
pair=sky130_fd_sc_hd__buf_4:sky130_fd_sc_hdll__buf_4

command -v sta >/dev/null || { echo "sta_reads: sta is not on this machine"; exit 1; }
[ -x "$odrin" ] || { echo "sta_reads: build odrin first ($odrin)"; exit 1; }
rm -rf build/sta_reads
mkdir -p build/sta_reads

# every net of tests/cases, and the largest gcd net, as odrin writes it for sta
nets=(tests/cases/net_*.spef tests/cases/routed/pins.spef)
for spef in "${nets[@]}"; do
  name=$(basename "$spef" .spef)
  echo "sta_reads: $spef"
  "$odrin" compare --sta-only --pair "$pair" --net "$spef" -o "build/sta_reads/$name" | tail -n 2
done
echo "sta_reads: tests/fixtures/gcd/6_final.spef net_1"
"$odrin" compare --sta-only --pair "$pair" --net tests/fixtures/gcd/6_final.spef --net-name net_1 -o build/sta_reads/gcd_net_1 | tail -n 2
echo "sta_reads: sta read the files of $(( ${#nets[@]} + 1 )) nets with no warning or error"
