#!/usr/bin/env bash
# March C- controller through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

platform=ihp-sg13g2
design=march_bist
variant=bist
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(realpath -m "$SIGNOFF_DIR")/flow
else
  work=$root/build/flow
fi
results=$work/results/$platform/$design/$variant
logs=$work/logs/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant

fail() {
  echo "flow: $*" >&2
  exit 1
}

# check the tools and the sources
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
for tool in make sta python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f rtl/march_bist.sv ] || fail "rtl/march_bist.sv is missing"

# clear the last run, so that no stale result is read
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$platform/$design/$variant"
done
mkdir -p "$work"

# run the flow on one core
echo "flow: stock flow in $work (log $work/make.log)"
set +e
make -C "$FLOW_HOME" -j1 DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=$variant NUM_CORES=1 2>&1 \
  | tee "$work/make.log" \
  | sed -u -n -E -e 's#^Running [^ ]+, stage ([^ ]+)$#flow: step \1#p' \
      -e 's#.*(synth\.sh [^ ]+|tee) [^ ]*/logs/[^ ]*/([0-9][^ /]*)\.log.*#flow: step \2#p'
status=${PIPESTATUS[0]}
set -e
[ "$status" -eq 0 ] || { tail -n 30 "$work/make.log" >&2; fail "the stock flow failed (exit $status)"; }

# check what the timing runs read
for file in 6_final.v 6_final.spef 6_final.sdc; do
  [ -s "$results/$file" ] || fail "$results/$file is missing"
done
grep -q '^set_timing_derate -early 0.95' "$results/6_final.sdc" || fail "6_final.sdc lost the early derate"
grep -q '^set_timing_derate -late 1.05' "$results/6_final.sdc" || fail "6_final.sdc lost the late derate"

# time each corner alone
library_folder=$FLOW_HOME/platforms/$platform/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$library_folder/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$library_folder/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: OpenSTA at the $corner corner"
  FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
    sta -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$reports/sta_$corner.rpt" 2>&1 \
    || fail "OpenSTA failed at the $corner corner, see $reports/sta_$corner.rpt"
done

# print the figures
echo "flow: figures from $logs/5_2_route.log and $reports/sta_{slow,fast}.rpt"
python3 flow/figures.py "$logs/5_2_route.log" "$reports/sta_slow.rpt" "$reports/sta_fast.rpt"
