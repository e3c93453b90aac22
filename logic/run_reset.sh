#!/usr/bin/env bash
# ============================================================================
# run_reset.sh  Build and run the rate_search reset test
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"

# The design has no delays and so no timescale; the bench's is inherited
iverilog -g2012 -Wall -Wno-timescale -o "$out/rate_search_reset_tb.vvp" \
  "$root/logic/tb/rate_search_reset_tb.sv" "$root/logic/rate_search.sv"

# Keep the figure only if the test ran to its end
if ! vvp -n "$out/rate_search_reset_tb.vvp" >"$out/rate_search_reset_tb.log" 2>&1; then
  cat "$out/rate_search_reset_tb.log" >&2
  echo "rate_search_reset_tb stopped" >&2
  exit 1
fi
sed -i '/\$finish called/d' "$out/rate_search_reset_tb.log"
last=$(tail -n 1 "$out/rate_search_reset_tb.log")
if [[ ! $last =~ ^unknown_outputs\ =\ [0-9]+$ ]]; then
  grep -v '^unknown_outputs = ' "$out/rate_search_reset_tb.log" >&2 || true
  echo "rate_search_reset_tb did not finish" >&2
  exit 1
fi
cat "$out/rate_search_reset_tb.log"
