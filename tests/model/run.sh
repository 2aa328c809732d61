#!/usr/bin/env bash
# Self-test of the timed model
set -uo pipefail
cd "$(dirname "$0")/../.."

work=build/tests/model
mkdir -p "$work"

for tool in verilator iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "model_test: $tool is missing"; exit 1; }
done

# lint the model
echo "model_test: verilator --lint-only -Wall model/havloop.sv"
if ! verilator --lint-only -Wall model/havloop.sv > "$work/lint.log" 2>&1; then
  cat "$work/lint.log"
  echo "model_test: lint failed"
  exit 1
fi

# build and run the self-test
echo "model_test: iverilog -g2012 tests/model/model_test.sv model/havloop.sv"
if ! iverilog -g2012 -o "$work/model_test.vvp" tests/model/model_test.sv model/havloop.sv > "$work/build.log" 2>&1 \
   || grep -q -i 'error\|warning' "$work/build.log"; then
  cat "$work/build.log"
  echo "model_test: build failed"
  exit 1
fi
timeout 120 vvp -n "$work/model_test.vvp" < /dev/null 2>&1 | tee "$work/model_test.log"
code=${PIPESTATUS[0]}

# the closing count must be there and show no failure
summary=$(grep -E '^model_test: [0-9]+ passed, [0-9]+ failed$' "$work/model_test.log" | tail -n 1)
if [ $code -ne 0 ] || [ -z "$summary" ]; then
  echo "model_test: the self-test did not finish (vvp exit $code)"
  exit 1
fi
failed=$(echo "$summary" | sed -E 's/.* ([0-9]+) failed$/\1/')
[ "$failed" -eq 0 ]
