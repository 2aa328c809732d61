#!/usr/bin/env bash
# Tests of the layout margin measurement
set -uo pipefail
cd "$(dirname "$0")/.."

python=${PYTHON_EXE:-python3}
cases=build/tests/layout
passed=0
failed=0

# Each row names a case, its GDS in build/tests/layout, the top cell (- for the only one) and
# what must be printed: figure=value pairs, or fail for an Error line, a non-zero exit and no figure.
# Tie figures must lie within 0.05 um and spacing figures within 2 nm.
while read -r name gds top expected; do
  [ -n "$name" ] || continue
  log=$cases/$name.log
  options=()
  [ "$top" = - ] || options=(--top "$top")

  # run the measurement
  timeout 120 "$python" layout/margins.py "$cases/$gds.gds" "${options[@]}" < /dev/null > "$log" 2>&1
  code=$?
  figures=$(grep -c -E '^[a-z0-9_]+ = ' "$log")

  # compare with the known answer
  why=""
  if [ "$expected" = fail ]; then
    if [ $code -eq 0 ]; then why="exit 0"
    elif ! grep -q '^Error: ' "$log"; then why="no Error line"
    elif [ "$figures" -ne 0 ]; then why="$figures figures printed"
    fi
  elif [ $code -ne 0 ]; then
    why="exit $code: $(grep -m 1 '^Error' "$log")"
  else
    for pair in $expected; do
      figure=${pair%%=*}
      value=${pair#*=}
      printed=$(sed -n "s/^$figure = //p" "$log" | tail -n 1)
      case $figure in tie_*) tolerance=0.05 ;; *) tolerance=0.002 ;; esac
      if [ -z "$printed" ]; then
        why="$figure was not printed"
      elif [ "$value" = absent ] || [ "$printed" = absent ]; then
        [ "$printed" = "$value" ] || why="$figure = $printed, expected $value"
      elif ! awk -v a="$printed" -v b="$value" -v t="$tolerance" \
          'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; then
        why="$figure = $printed, expected $value within $tolerance"
      fi
      [ -z "$why" ] || break
    done
  fi

  # report
  if [ -z "$why" ]; then
    passed=$((passed + 1)); echo "margins: $name passed"
  else
    failed=$((failed + 1)); echo "margins: $name FAILED ($why); see $log"
  fi
done <<'EOF'
tie_near            tie_near            -      tie_distance_um=15 tie_distance_margin_um=5 metal1_wide_space_um=absent metal2_wide_space_um=absent
tie_far             tie_far             -      tie_distance_um=25 tie_distance_margin_um=-5
tie_both_near_first tie_both_near_first -      tie_distance_um=25
tie_both_far_first  tie_both_far_first  -      tie_distance_um=25
tie_diagonal        tie_diagonal        -      tie_distance_um=15
m1_near             m1_near             -      metal1_wide_space_um=0.21 metal1_wide_space_margin_um=-0.01 metal2_wide_space_um=absent tie_distance_um=3
m1_far              m1_far              -      metal1_wide_space_um=0.23 metal1_wide_space_margin_um=0.01
m1_both_near_first  m1_both_near_first  -      metal1_wide_space_um=0.21
m1_both_far_first   m1_both_far_first   -      metal1_wide_space_um=0.21
m1_alone            m1_alone            -      metal1_wide_space_um=absent metal1_wide_space_margin_um=absent
m2_near             m2_near             -      metal2_wide_space_um=0.23 metal2_wide_space_margin_um=-0.01 metal1_wide_space_um=absent
m2_far              m2_far              -      metal2_wide_space_um=0.25 metal2_wide_space_margin_um=0.01
m2_both_near_first  m2_both_near_first  -      metal2_wide_space_um=0.23
m2_both_far_first   m2_both_far_first   -      metal2_wide_space_um=0.23
named_top           tie_near            tie_near tie_distance_um=15
leaf_column         leaf_column         -      tie_distance_um=8.035 metal1_wide_space_um=absent
missing             missing             -      fail
garbled             garbled             -      fail
truncated           truncated           -      fail
wrong_top           tie_near            nocell fail
two_tops            two_tops            -      fail
no_active           no_active           -      fail
tie_none            tie_none            -      fail
EOF

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
