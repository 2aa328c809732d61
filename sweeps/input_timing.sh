#!/usr/bin/env bash
# Setup and hold search of the input latches
set -euo pipefail
cd "$(dirname "$0")/.."

config=sweeps/characterise.toml
out=build/characterise
rm -rf "$out"/timing_*
mkdir -p "$out"

# search at tt, ff and ss at both temperatures
echo "input_timing: tt and ff"
signoff sim $config input_timing --corner tt,ff -j 1 --out "$out/timing_typical_fast"
echo "input_timing: ss at -20 and 85 C"
signoff sim $config input_timing --corner ss --at temp=-20,85 -j 1 --out "$out/timing_slow"

# tables and the worst figures
python3 sweeps/input_timing.py summary "$out"/timing_typical_fast "$out"/timing_slow | tee "$out/timing_summary.md"
