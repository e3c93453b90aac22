#!/usr/bin/env bash
# ============================================================================
# run_tb.sh  Build and run one rate_search Icarus testbench
# ============================================================================
# Usage: run_tb.sh BENCH FIGURE, where logic/tb/BENCH.sv ends by printing
# "FIGURE = N" as its last line.
set -euo pipefail

bench=$1
figure=$2
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"

# The design has no delays and so no timescale; the bench's is inherited
iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" \
  "$root/logic/tb/$bench.sv" "$root/logic/rate_search.sv"

# Keep the figure only if the bench ran to its end
if ! vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1; then
  cat "$out/$bench.log" >&2
  echo "$bench stopped" >&2
  exit 1
fi
sed -i '/\$finish called/d' "$out/$bench.log"
last=$(tail -n 1 "$out/$bench.log")
if [[ ! $last =~ ^$figure\ =\ [0-9]+$ ]]; then
  grep -v "^$figure = " "$out/$bench.log" >&2 || true
  echo "$bench did not finish" >&2
  exit 1
fi
cat "$out/$bench.log"
