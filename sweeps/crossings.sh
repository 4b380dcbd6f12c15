#!/usr/bin/env bash
# Crossings of the specification's ranges, outside CI
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"

# Run each block's shortest benches at every crossing, JOBS at a time (six unless set);
# CORNERS and BENCHES narrow the run
corners="${CORNERS:-ff_hot_low_vin ss_cold_high_vin ss_cold_fast_passives ff_hot_slow_passives sf_cold_high_vin fs_cold_high_vin sf_hot_low_vin fs_hot_low_vin ss_hot_high_vin ff_cold_low_vin sf_hot_slow_res_fast_cap sf_hot_fast_res_slow_cap fs_cold_slow_res_fast_cap fs_cold_fast_res_slow_cap}"
benches="${BENCHES:-biasstart biasrelease function loop psrr loadstep burst powerup brownout linestep release enable train}"
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "${JOBS:-6}" -L 1 sh -c 'echo "running $0 at $1"; signoff sim sweeps/crossings.toml "$0" --corner "$1" --out "build/crossings/$0_$1" > "build/crossings/$0_$1.log" 2>&1 || echo "$0 at $1 failed"'

# Print every row's verdict
grep -h "^row " "$out"/*.log | sort
