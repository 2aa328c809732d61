#!/usr/bin/env bash
# Tests of the benches' own measurements
set -uo pipefail
cd "$(dirname "$0")/.."

# Each case in tests/cases/ names the measurement that it feeds and what it must print:
#   * measure: NAME            benches/measure/NAME.ctl runs after the case's transient
#   * expect: FIGURE VALUE TOL the figure must lie within TOL of VALUE
#   * expect: fail FIGURE ...  the measurement must fail (an ngspice error or no figure),
#                              and none of the named figures may be printed
#   * analyses: own            the measurement runs its own analyses, so no run is added
# benches/measure/NAME.cir, where it exists, goes into the case's netlist.
# A case listed in tests/cases/misses.txt is reported but does not fail the run.

mkdir -p build/tests
passed=0
failed=0
missed=0
status=0

for case in tests/cases/*.sp; do
  name=$(basename "$case" .sp)
  measure=$(sed -n 's/^\* measure: *//p' "$case")
  deck=build/tests/$name.sp
  log=build/tests/$name.log

  # build the deck: the case's circuit, a run, the measurement
  if [ -z "$measure" ] || [ ! -f "benches/measure/$measure.ctl" ]; then
    echo "measures: $name names no measurement that exists"
    failed=$((failed + 1)); status=1; continue
  fi
  { grep -v -i '^\.end *$' "$case"
    [ ! -f "benches/measure/$measure.cir" ] || cat "benches/measure/$measure.cir"
    printf '.control\n'
    grep -q '^\* analyses: own' "$case" || printf 'run\n'
    cat "benches/measure/$measure.ctl"; printf '.endc\n.end\n'; } > "$deck"

  # run it
  timeout 300 ngspice -b "$deck" > "$log" 2>&1
  code=$?
  broken=$(grep -E '^(Error|ERROR|Fatal|FATAL)\b|no such vector|[Tt]imestep too small' "$log" | grep -v 'Error: measure' | head -1)

  # compare with the expectations
  verdict=pass
  why=""
  if grep -q '^\* expect: fail' "$case"; then
    absent=$(sed -n 's/^\* expect: fail *//p' "$case")
    if [ -z "$absent" ]; then
      verdict=fail; why="the case names no figure that must be absent"
    elif [ $code -eq 0 ] && [ -z "$broken" ] && [ "$(grep -i 'error' "$log" | grep -c -v -E '^[a-z_0-9]+ = ')" -eq 0 ]; then
      verdict=fail; why="the measurement did not fail"
    fi
    for figure in $absent; do
      if grep -q -E "^$figure *= *[-+0-9.]" "$log"; then
        verdict=fail; why="$figure was printed although the measurement failed"
      fi
    done
  else
    [ $code -eq 0 ] && [ -z "$broken" ] || { verdict=fail; why="ngspice failed: ${broken:-exit $code}"; }
    while read -r figure value tolerance; do
      [ "$verdict" = pass ] || break
      printed=$(sed -n "s/^$figure *= *\([-+0-9.eE]*\).*/\1/p" "$log" | tail -1)
      if [ -z "$printed" ]; then
        verdict=fail; why="$figure was not printed"
      elif ! awk -v a="$printed" -v b="$value" -v t="$tolerance" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; then
        verdict=fail; why="$figure = $printed, expected $value within $tolerance"
      fi
    done < <(sed -n 's/^\* expect: *\([a-z_0-9]*\) \(.*\)/\1 \2/p' "$case")
  fi

  # report
  if [ "$verdict" = pass ]; then
    passed=$((passed + 1)); echo "measures: $name passed"
  elif grep -q "^$name\b" tests/cases/misses.txt 2>/dev/null; then
    missed=$((missed + 1)); echo "measures: $name missed, a listed miss ($why)"
  else
    failed=$((failed + 1)); status=1; echo "measures: $name FAILED ($why); see $log"
  fi
done

[ "$missed" -eq 0 ] || echo "measures: $missed listed misses"
echo "$passed passed, $failed failed"
exit $status
