#!/usr/bin/env bash
# Crossings of the specification's ranges, outside CI
set -uo pipefail
cd "$(dirname "$0")/../.."

jobs=${JOBS:-2}
wanted=" ${*:-hold write disturb decode idle retention} "
mkdir -p build/crossings

# crossing name and the signoff options that set it
crossings=(
  "ss_cold_high --corner ss --at vdd=1.32 --at temp=-20"
  "ss_hot_low --corner ss --at vdd=1.08 --at temp=85"
  "ff_cold_high --corner ff --at vdd=1.32 --at temp=-20"
  "ff_hot_low --corner ff --at vdd=1.08 --at temp=85"
  "sf_cold --corner sf --at temp=-20"
  "fs_cold --corner fs --at temp=-20"
)
wire_corners="tt_wcs tt_bcs ss_bcs ff_wcs sf_wcs sf_bcs fs_wcs fs_bcs"

# shortest bench of each block, with the samples its rows take
benches=(
  "hold --samples 5"
  "write --samples 5"
  "disturb --samples 5"
  "decode"
  "idle"
  "retention --samples 0"
)

run() {
  local log=$1; shift
  echo "crossings: $*"
  "$@" > "build/crossings/$log.log" 2>&1
  echo "crossings: $log exit $?"
}

# run every bench at every crossing of supply, temperature and process
for crossing in "${crossings[@]}"; do
  name=${crossing%% *}
  options=${crossing#* }
  for bench in "${benches[@]}"; do
    bench_name=${bench%% *}
    [[ $wanted == *" $bench_name "* ]] || continue
    run "$bench_name-$name" signoff sim signoff/havloop.toml $bench $options -j "$jobs" \
      --out "build/crossings/$bench_name-$name"
  done
done

# run the benches with wire loads at the other capacitor corners
for corner in $wire_corners; do
  for bench in "decode" "write --samples 5"; do
    bench_name=${bench%% *}
    [[ $wanted == *" $bench_name "* ]] || continue
    run "$bench_name-$corner" signoff sim signoff/crossings/wires.toml $bench --corner "$corner" -j "$jobs" \
      --out "build/crossings/$bench_name-$corner"
  done
done
