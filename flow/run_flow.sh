#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  Stock OpenROAD flow and corner timing of rate_search
# ============================================================================
# Usage: run_flow.sh. Takes logic/rate_search.sv through the stock
# OpenROAD-flow-scripts flow for ihp-sg13g2 in build/flow, times the routed
# design with OpenSTA at the slow and the fast corner, one at a time, and
# ends with "slack_ns = N" and "violations = N". FLOW_THREADS sets the
# tools' threads (default 1).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
threads=${FLOW_THREADS:-1}
platform=$flow_home/platforms/ihp-sg13g2
sta_exe=$flow_home/../tools/install/OpenROAD/bin/sta

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Tools
[[ -f $flow_home/Makefile ]] || fail "no OpenROAD-flow-scripts at $flow_home"
for exe in "$flow_home/../tools/install/OpenROAD/bin/openroad" \
           "$flow_home/../tools/install/yosys/bin/yosys" "$sta_exe"; do
  [[ -x $exe ]] || fail "missing tool: $exe"
done
for tool in make klayout python3 /usr/bin/time; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# Stock flow, synthesis to final report
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! /usr/bin/time -f '%e %U %S' -o time.txt \
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_DIR="$root/flow" WORK_HOME="$work" NUM_CORES="$threads" \
    finish >flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the flow stopped (build/flow/flow.log)"
fi
results=$work/results/ihp-sg13g2/rate_search/base
logs=$work/logs/ihp-sg13g2/rate_search/base
for f in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json" \
         "$logs/6_report.json"; do
  [[ -s $f ]] || fail "no $f"
done

# Routed timing, one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIB=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
      "$sta_exe" -no_init -no_splash -threads "$threads" -exit \
      "$root/flow/sta.tcl" >"sta_$corner.log" 2>&1; then
    cat "sta_$corner.log" >&2
    fail "OpenSTA stopped at the $corner corner"
  fi
  if grep -E -q '^(Error|\[ERROR)' "sta_$corner.log"; then
    grep -E '^(Error|\[ERROR)' "sta_$corner.log" >&2
    fail "OpenSTA errors at the $corner corner"
  fi
done

# Figures
python3 - "$work" "$logs" <<'PY'
import json, math, re, sys
work, logs = sys.argv[1:3]

def figure(text, name):
    m = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(m) != 1:
        sys.exit(f"run_flow: no single {name} in the timing report")
    v = float(m[0])
    if not math.isfinite(v) or abs(v) > 1e6:
        sys.exit(f"run_flow: {name} = {m[0]} is no timed path")
    return v

slack = {}
period = {}
for corner in ("slow", "fast"):
    text = open(f"{work}/sta_{corner}.log").read()
    # Only the tree's dummy loads, whose outputs drive no net, may lack
    # parasitics
    block = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not block or re.search(r"^Found [1-9]\d* partially unannotated", text, re.M):
        sys.exit(f"run_flow: no complete parasitic annotation at the {corner} corner")
    bare = [p for p in block.group(2).split() if not re.fullmatch(r"clkload\d+/Y", p)]
    if bare:
        sys.exit(f"run_flow: nets without parasitics at the {corner} corner: {' '.join(bare)}")
    period[corner] = figure(text.replace("clk period_min", "period_min"), "period_min")
    for check in ("setup", "hold"):
        slack[f"{check}_{corner}"] = figure(text, f"{check}_ns")

route = json.load(open(f"{logs}/5_2_route.json"))
final = json.load(open(f"{logs}/6_report.json"))
drc = route.get("detailedroute__route__drc_errors")
if drc is None:
    sys.exit("run_flow: no routing violation count in 5_2_route.json")

wall_s, user_s, sys_s = map(float, open(f"{work}/time.txt").read().split()[-3:])
print(f"flow_wall_s = {wall_s:.0f}")
print(f"flow_cpu_s = {user_s + sys_s:.0f}")
print(f"die_area_um2 = {final['finish__design__die__area']:.0f}")
print(f"cell_area_um2 = {final['finish__design__instance__area__stdcell']:.0f}")
print(f"cells = {final['finish__design__instance__count__stdcell']}")
for corner, value in period.items():
    print(f"period_min_{corner}_ns = {value:.3f}")
for key, value in slack.items():
    print(f"{key}_ns = {value:.4f}")
print(f"slack_ns = {min(slack.values()):.4f}")
print(f"violations = {int(drc)}")
PY
