#!/bin/sh
set -u

out="${SIGNOFF_DIR:-build/rx_sync_tb}"
mkdir -p "$out" || exit 1

# build and run
iverilog -g2012 -s rx_sync_tb -o "$out/rx_sync_tb.vvp" rtl/rx_sync.sv bench/rx_sync_tb.sv || exit 1
if ! vvp -n "$out/rx_sync_tb.vvp" > "$out/rx_sync_tb.log" 2>&1; then
  cat "$out/rx_sync_tb.log" >&2
  echo "rx_sync_tb: vvp failed" >&2
  exit 1
fi

# results; failing cases show in failures and do not fail the script
grep '^case ' "$out/rx_sync_tb.log"

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/rx_sync_tb.log")
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out/rx_sync_tb.log")
worst=$(sed -n 's/^worst_lock_slots = \([0-9][0-9]*\)$/\1/p' "$out/rx_sync_tb.log")
if [ -z "$failures" ] || [ -z "$cases" ] || [ -z "$worst" ]; then
  echo "rx_sync_tb: figure lines missing from $out/rx_sync_tb.log" >&2
  exit 1
fi

lines=$(grep -Ec '^case [^:]*: (PASS|FAIL)' "$out/rx_sync_tb.log")
failed=$(grep -c '^case [^:]*: FAIL' "$out/rx_sync_tb.log")
if [ "$lines" -ne "$cases" ] || [ "$failed" -ne "$failures" ]; then
  echo "rx_sync_tb: $lines case lines and $failed failures in the log, against cases = $cases and failures = $failures" >&2
  exit 1
fi

echo "failures = $failures"
echo "cases = $cases"
echo "worst_lock_slots = $worst"
