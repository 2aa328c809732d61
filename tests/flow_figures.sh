#!/usr/bin/env bash
# Tests of the flow's figures
set -uo pipefail
cd "$(dirname "$0")/.."

# Each case in tests/cases/flow/ names the three inputs of flow/figures.py and what it must print:
#   route FILE, slow FILE, fast FILE   the detailed-route log and the two OpenSTA reports
#   expect FIGURE VALUE                the figure must be printed within 0.00005 of VALUE
#   expect fail                        figures.py must exit non-zero and print no figure
# A case listed in tests/cases/flow/misses.txt is reported but does not fail the run.

cases=tests/cases/flow
figures="route_violations|setup_slack_slow_ns|hold_slack_slow_ns|setup_slack_fast_ns|hold_slack_fast_ns"
mkdir -p build/tests/flow
passed=0
failed=0
missed=0

for case in "$cases"/*.case; do
  name=$(basename "$case" .case)
  log=build/tests/flow/$name.log
  route=$(sed -n 's/^route  *//p' "$case")
  slow=$(sed -n 's/^slow  *//p' "$case")
  fast=$(sed -n 's/^fast  *//p' "$case")

  # run the measurement on the case's reports
  verdict=PASS
  why=""
  if [ -z "$route" ] || [ -z "$slow" ] || [ -z "$fast" ]; then
    verdict=FAIL; why="the case does not name all three inputs"
  else
    python3 flow/figures.py "$cases/$route" "$cases/$slow" "$cases/$fast" > "$log" 2>&1
    code=$?
  fi

  # compare with the expectations
  if [ "$verdict" = PASS ] && grep -q '^expect fail' "$case"; then
    if [ "$code" -eq 0 ]; then
      verdict=FAIL; why="figures.py did not fail"
    elif grep -q -E "^($figures) =" "$log"; then
      verdict=FAIL; why="a figure was printed although figures.py failed"
    fi
  elif [ "$verdict" = PASS ]; then
    expected=$(grep -c '^expect ' "$case")
    [ "$expected" -eq 5 ] || { verdict=FAIL; why="the case expects $expected figures, not 5"; }
    [ "$verdict" = FAIL ] || [ "$code" -eq 0 ] || { verdict=FAIL; why="figures.py failed: $(tail -n 1 "$log")"; }
    while read -r figure value; do
      [ "$verdict" = PASS ] || break
      printed=$(sed -n "s/^$figure = \(.*\)$/\1/p" "$log")
      if [ -z "$printed" ]; then
        verdict=FAIL; why="$figure was not printed"
      elif ! awk -v a="$printed" -v b="$value" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a ~ /^-?[0-9]+(\.[0-9]+)?$/ && d <= 0.00005) }'; then
        verdict=FAIL; why="$figure = $printed, expected $value"
      fi
    done < <(sed -n 's/^expect  *\([a-z_]*\)  *\(.*\)$/\1 \2/p' "$case")
  fi

  # report
  if [ "$verdict" = PASS ]; then
    passed=$((passed + 1)); echo "flow figures: $name PASS"
  elif grep -q "^$name\b" "$cases/misses.txt" 2>/dev/null; then
    missed=$((missed + 1)); echo "flow figures: $name FAIL, a listed miss ($why)"
  else
    failed=$((failed + 1)); echo "flow figures: $name FAIL ($why); see $log"
  fi
done

echo "flow figures: $passed passed, $failed failed, $missed listed misses"
[ "$passed" -gt 0 ] && [ "$failed" -eq 0 ]
