#!/usr/bin/env bash
# havloop Liberty characterisation at ss, tt and ff
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/liberty
jobs=${JOBS:-2}
mkdir -p "$out"
echo "liberty: started $(date -u +%H:%M:%S)"

# check the drawn macro against its schematic, for its area
echo "liberty: LVS of the macro"
signoff run signoff/macro.toml --only lvs --out "$out/lvs"

# characterise the extracted macro at every corner, the longest benches first
echo "liberty: characterisation at ss, tt and ff on $jobs cores"
signoff sim liberty/macro.toml search_sleep search_enable search_data search_address pins arcs leakage --corner ss,tt,ff -j "$jobs" --out "$out/macro"

# write the three Liberty files and the summary
python3 liberty/write_liberty.py "$out/macro" --area "$out/lvs/report.json"
echo "liberty: finished $(date -u +%H:%M:%S)"
