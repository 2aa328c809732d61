#!/usr/bin/env bash
# Tests of the CPU figure that tests/signoff.sh prints, on records in tests/cases/cpu/
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/cpu_seconds.sh

passed=0
failed=0
expect() {
  local case=$1 want=$2 got
  got=$(cpu_seconds_of "tests/cases/cpu/$case.txt" 2> /dev/null)
  local code=$?
  if { [ "$want" = fail ] && [ $code -ne 0 ] && [ -z "$got" ]; } || { [ "$want" != fail ] && [ $code -eq 0 ] && [ "$got" = "$want" ]; }; then
    echo "cpu: $case passed"; passed=$((passed + 1))
  else
    echo "cpu: $case FAILED (wanted $want, got '${got}' with exit $code)"; failed=$((failed + 1))
  fi
}

# 121.5 s of user and 3.25 s of system time, the children's line and not the shell's
expect minutes 124
# minutes past an hour
expect hours 9723
# system time larger than user time: both count
expect system_larger 121
expect garbled fail
expect one_line fail
expect missing fail

echo "cpu: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
