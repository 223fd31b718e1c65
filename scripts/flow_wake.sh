#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
config=$root/flow/wake/config.mk

# TOOLS AND KIT
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "flow: no ihp-sg13g2 platform under $FLOW_HOME" >&2; exit 1; }

# STOCK FLOW
# Every run starts clean, so that no stale database can stand in for a failed step.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" FORHOLD_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=2)
start=$(date +%s)
"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow: stock flow took $(( $(date +%s) - start )) s" >&2

results=$work/results/ihp-sg13g2/wake/base
reports=$work/reports/ihp-sg13g2/wake/base
logs=$work/logs/ihp-sg13g2/wake/base

# SIGN-OFF TIMING ON THE ROUTED DATABASE
export FLOW_RESULTS=$results
export SLOW_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
openroad -exit -no_init -threads 1 "$root/flow/wake/timing.tcl" > "$work/timing.log" 2>&1 \
  || { tail -n 20 "$work/timing.log" >&2; echo "flow: timing failed, see $work/timing.log" >&2; exit 1; }

# FIGURES
# violations: DRC left by detailed routing plus nets that fail the antenna check
python3 "$root/scripts/flow_report.py" --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" --timing "$work/timing.log"
