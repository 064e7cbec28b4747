#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    block benches at every crossing corner
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

corners="slow_hot fast_cold fast_hot_low slow_cold_fast_passives fast_hot_slow_passives sf_cold fs_hot"
benches="caps level_shifter supply_detector npn startup stability bandgap"
mkdir -p build/crossings

# one worker a bench, since runs of one bench share a folder
for bench in $benches; do
  (
    for corner in $corners; do
      signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 -j 1 2>&1 |
        grep -E "^(row|$bench )" | sed "s/^/$corner: /"
    done > "build/crossings/$bench.log"
  ) &
done
wait

status=0
for bench in $benches; do
  cat "build/crossings/$bench.log"
  grep -q "missed\|not measured" "build/crossings/$bench.log" && status=1
done
exit $status
