#!/usr/bin/env bash
# Sign-off of every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

echo "signoff: open items (signoff/pending)"
sed 's/^/  /' signoff/pending

# CPU seconds of this shell's waited-for children, from bash's times, which
# must run in this shell and not in a subshell
source tests/cpu_seconds.sh
cpu_seconds() {
  times > build/times.txt
  CPU=$(cpu_seconds_of build/times.txt) || CPU=
}

mkdir -p build
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "signoff: running $config"
  start=$(date +%s)
  # CPU time of the sign-off and every simulation that it waited for, planted faults included
  cpu_seconds; cpu_before=$CPU
  signoff run "$config" -j "$(nproc)" 2>&1 | tee "build/$(basename "$config" .toml).signoff.log"
  result=${PIPESTATUS[0]}
  cpu_seconds
  if [ -n "$CPU" ] && [ -n "$cpu_before" ]; then
    cpu=$(( CPU - cpu_before ))
    used="$cpu CPU-s ($(( (cpu + 30) / 60 )) CPU-minutes of user and system time)"
  else
    used="an unread CPU time"
  fi
  echo "signoff: $config took $(( $(date +%s) - start )) s and $used, exit $result"
  last=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff: $config ended with: $last"; status=1 ;;
  esac
  [ "$result" -eq 0 ] || status=1
done
exit $status
