#!/usr/bin/env bash
# Tests of the access bench's measurement
set -uo pipefail
cd "$(dirname "$0")/../.."

work=build/tests/model
mkdir -p "$work"
passed=0
failed=0

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "access_tb_test: $tool is missing"; exit 1; }
done

typical="T_CLK_WL=0.35 T_WL_RBL=0.30 T_RBL_Q=0.30 T_CLK_REN=0.25 T_REN_Q=0.25"

# Each row names a case, the model it compiles with (havloop, the skewed stand-in, or a
# file that does not exist), macros, parameters, and either the expected rise, fall and
# access in ns, each within 1 ps, or fail for an Error line and no figure.
cases=$(cat <<TABLE
typical         | havloop | -                       | $typical | 0.95 0.50 0.95
rise_worse      | havloop | -                       | T_CLK_WL=1.0 T_WL_RBL=2.0 T_RBL_Q=0.5 T_CLK_REN=0.7 T_REN_Q=0.4 | 3.50 1.10 3.50
fall_worse      | havloop | -                       | T_CLK_WL=0.2 T_WL_RBL=0.3 T_RBL_Q=0.4 T_CLK_REN=1.5 T_REN_Q=1.2 | 0.90 2.70 2.70
late_last_bit   | skewed  | SKEW_BIT=15 SKEW_NS=0.3 | $typical | 1.25 0.80 1.25
late_first_bit  | skewed  | SKEW_BIT=0 SKEW_NS=0.3  | $typical | 1.25 0.80 1.25
late_mid_bit    | skewed  | SKEW_BIT=9 SKEW_NS=0.7  | T_CLK_WL=0.2 T_WL_RBL=0.3 T_RBL_Q=0.4 T_CLK_REN=1.0 T_REN_Q=0.5 | 1.60 2.20 2.20
stuck_bit       | skewed  | STUCK_BIT=7             | $typical | fail
rise_too_late   | havloop | -                       | T_CLK_WL=0.35 T_WL_RBL=0.30 T_RBL_Q=30 T_CLK_REN=0.25 T_REN_Q=0.25 | fail
setup_violated  | havloop | -                       | $typical T_SETUP=6 | fail
hold_violated   | havloop | -                       | $typical T_HOLD=16 | fail
delay_unset     | havloop | -                       | T_CLK_WL=0.35 T_WL_RBL=0.30 T_RBL_Q=0.30 T_CLK_REN=0.25 | fail
delay_garbled   | havloop | -                       | T_CLK_WL=0.35 T_WL_RBL=0.30 T_RBL_Q=0.30 T_CLK_REN=0.25 T_REN_Q=abc | fail
delay_negative  | havloop | -                       | T_CLK_WL=0.35 T_WL_RBL=-0.3 T_RBL_Q=0.30 T_CLK_REN=0.25 T_REN_Q=0.25 | fail
enable_to_q_0   | havloop | -                       | T_CLK_WL=0.35 T_WL_RBL=0.30 T_RBL_Q=0.30 T_CLK_REN=0.25 T_REN_Q=0 | 0.95 0.25 0.95
enable_negative | havloop | -                       | T_CLK_WL=0.35 T_WL_RBL=0.30 T_RBL_Q=0.30 T_CLK_REN=0.25 T_REN_Q=-0.1 | fail
model_missing   | missing | -                       | $typical | fail
TABLE
)

while IFS='|' read -r name model macros parameters expected; do
  name=$(echo $name)
  model=$(echo $model)
  expected=$(echo $expected)
  [ -n "$name" ] || continue
  log=$work/access_$name.log

  # compile the bench with the case's model, macros and parameters
  case $model in
    havloop) source_file=model/havloop.sv ;;
    skewed)  source_file=tests/model/skewed_havloop.sv ;;
    *)       source_file=$work/no_such_model.sv ;;
  esac
  options=()
  for macro in $macros; do [ "$macro" = - ] || options+=("-D$macro"); done
  for parameter in $parameters; do options+=("-Paccess_tb.$parameter"); done
  iverilog -g2012 "${options[@]}" -o "$work/access_$name.vvp" model/access_tb.sv "$source_file" > "$log" 2>&1
  built=$?

  # Icarus reports a bad -P value and still builds with the default, so the run goes on
  # and the bench's own check of its parameters is tested too.
  complained=0
  grep -q -i 'error' "$log" && complained=1
  ran=1
  if [ $built -eq 0 ]; then
    timeout 60 vvp -n "$work/access_$name.vvp" < /dev/null >> "$log" 2>&1
    ran=$?
  fi
  figures=$(grep -c -E '^access(_rise|_fall)?_ns = ' "$log")

  # compare with the known answer
  why=""
  if [ "$expected" = fail ]; then
    if [ "$figures" -ne 0 ]; then why="$figures figures printed"
    elif [ $built -eq 0 ] && [ $ran -eq 0 ] && ! grep -q '^Error: ' "$log"; then why="no Error line"
    fi
  elif [ $built -ne 0 ] || [ $complained -ne 0 ]; then
    why="compile failed: $(grep -m 1 -i 'error' "$log")"
  elif [ $ran -ne 0 ]; then
    why="vvp exit $ran"
  elif grep -q '^Error: ' "$log"; then
    why=$(grep -m 1 '^Error: ' "$log")
  else
    read -r rise fall worst <<< "$expected"
    for pair in "access_rise_ns $rise" "access_fall_ns $fall" "access_ns $worst"; do
      read -r figure value <<< "$pair"
      printed=$(sed -n "s/^$figure = //p" "$log" | tail -n 1)
      if [ -z "$printed" ]; then
        why="$why $figure missing"
      elif ! awk -v a="$printed" -v b="$value" 'BEGIN { d = a - b; exit !(d <= 0.001 && d >= -0.001) }'; then
        why="$why $figure $printed, expected $value"
      fi
    done
  fi

  if [ -z "$why" ]; then
    passed=$((passed + 1))
    if [ "$expected" = fail ]; then
      echo "access_tb_test: $name PASS ($(grep -i 'error' "$log" | tail -n 1))"
    else
      echo "access_tb_test: $name PASS ($(grep -E '^access' "$log" | tr '\n' ' ' | sed 's/ $//'))"
    fi
  else
    failed=$((failed + 1))
    echo "access_tb_test: $name FAIL:$([ "${why:0:1}" = " " ] || echo ' ')$why (log in $log)"
  fi
done <<< "$cases"

echo "access_tb_test: $passed passed, $failed failed"
[ $failed -eq 0 ] && [ $passed -gt 0 ]
