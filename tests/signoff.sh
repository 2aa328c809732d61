#!/usr/bin/env bash
# Sign-off of every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

echo "signoff: open items (signoff/pending)"
sed 's/^/  /' signoff/pending

status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "signoff: running $config"
  start=$(date +%s)
  mkdir -p build
  signoff run "$config" -j "$(nproc)" 2>&1 | tee "build/$(basename "$config" .toml).signoff.log"
  result=${PIPESTATUS[0]}
  echo "signoff: $config took $(( $(date +%s) - start )) s, exit $result"
  last=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff: $config ended with: $last"; status=1 ;;
  esac
  [ "$result" -eq 0 ] || status=1
done
exit $status
