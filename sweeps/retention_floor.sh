#!/usr/bin/env bash
# Retention floor sweep
set -euo pipefail
cd "$(dirname "$0")/.."

config=sweeps/characterise.toml
out=build/characterise
samples=10
rm -rf "$out"/floor_*
mkdir -p "$out"

# sweep every corner at its own VDD, and fs at the highest VDD
echo "retention_floor: coarse rails, five corners"
signoff sim $config retention_floor --corner tt,ss,ff,sf,fs --at vret=0.2,0.25,0.3,0.35,0.4,0.45 \
  --samples $samples -j 1 --out "$out/floor_coarse"
echo "retention_floor: coarse rails, fs at VDD 1.32 V"
signoff sim $config retention_floor --corner fs --at vdd=1.32 --at vret=0.2,0.25,0.3,0.35,0.4,0.45 \
  --samples $samples -j 1 --out "$out/floor_coarse_high_vdd"

# Fill in 10 mV steps only where a coarse step went from no flip to a flip
# at the corners that fail first. The other corners held at 0.25 V or below.
echo "retention_floor: fine rails, ss and fs"
signoff sim $config retention_floor --corner ss,fs --at vret=0.26,0.27,0.28,0.29 \
  --samples $samples -j 1 --out "$out/floor_fine"
echo "retention_floor: fine rails, fs at VDD 1.32 V"
signoff sim $config retention_floor --corner fs --at vdd=1.32 --at vret=0.31,0.32,0.33,0.34 \
  --samples $samples -j 1 --out "$out/floor_fine_high_vdd"

# tables and the floor
python3 sweeps/retention_floor.py summary "$out"/floor_coarse "$out"/floor_coarse_high_vdd \
  "$out"/floor_fine "$out"/floor_fine_high_vdd --samples $samples | tee "$out/floor_summary.md"
