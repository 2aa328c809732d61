#!/usr/bin/env bash
# March C- bench and reset test in Icarus
set -uo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/bist}
mkdir -p "$work" || exit 1

die() {
  echo "bist: $*" >&2
  exit 1
}

# print the value of the one line "NAME = integer" in a log, or fail
figure() {
  local name=$1 log=$2 lines value
  lines=$(grep -c -E "^$name = " "$log")
  [ "$lines" -eq 1 ] || return 1
  value=$(sed -n -E "s/^$name = ([0-9]+)\$/\1/p" "$log")
  [ -n "$value" ] || return 1
  echo "$value"
}

# check the figure reader on known answers
probe=$work/figure_probe.log
printf 'case x pass\nfailures = 3\n' > "$probe"
[ "$(figure failures "$probe")" = 3 ] || die "figure reader missed failures = 3"
printf 'failures = 3\nfailures = 0\n' > "$probe"
! figure failures "$probe" > /dev/null || die "figure reader took a repeated figure"
printf 'failures = 3x\n' > "$probe"
! figure failures "$probe" > /dev/null || die "figure reader took a garbled figure"
printf 'case x pass\n' > "$probe"
! figure failures "$probe" > /dev/null || die "figure reader took a missing figure"
rm -f "$probe"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || die "$tool not found"
done
for file in rtl/march_bist.sv model/havloop.sv benches/bist/bench.sv benches/bist/reset_test.sv; do
  [ -f "$file" ] || die "$file missing"
done

# compile and run the bench
echo "bist: compiling the bench into $work"
iverilog -g2012 -o "$work/bench.vvp" rtl/march_bist.sv model/havloop.sv benches/bist/bench.sv \
  > "$work/bench_compile.log" 2>&1 || { cat "$work/bench_compile.log"; die "bench compile failed"; }
echo "bist: running the bench"
vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1
code=$?
grep -v -E '^failures = ' "$work/bench.log"
[ $code -eq 0 ] || die "bench run exited with $code"
failures=$(figure failures "$work/bench.log") || die "bench printed no single failures figure"

# compile and run the reset test
echo "bist: compiling the reset test"
iverilog -g2012 -o "$work/reset_test.vvp" rtl/march_bist.sv benches/bist/reset_test.sv \
  > "$work/reset_compile.log" 2>&1 || { cat "$work/reset_compile.log"; die "reset test compile failed"; }
echo "bist: running the reset test"
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1
code=$?
grep -v -E '^unknown_outputs = ' "$work/reset_test.log"
[ $code -eq 0 ] || die "reset test run exited with $code"
unknown=$(figure unknown_outputs "$work/reset_test.log") || die "reset test printed no single unknown_outputs figure"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
