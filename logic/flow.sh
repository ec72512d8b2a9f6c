#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/pa_ctrl/base
logs=$work/logs/ihp-sg13g2/pa_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "the flow stopped: see build/flow/flow.log" >&2
  exit 1
fi

# SLACK
RESULTS=$results SDC=$root/logic/pa_ctrl.sdc \
  SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -exit "$root/logic/flow_slack.tcl" > "$work/slack.log" 2>&1
setup=$(sed -n 's/^SLACK setup \(-\?[0-9.]\+\)$/\1/p' "$work/slack.log")
hold=$(sed -n 's/^SLACK hold \(-\?[0-9.]\+\)$/\1/p' "$work/slack.log")
leakage() { awk -v corner="$1" '$1 == "POWER" { here = ($2 == corner) } here && $1 == "Total" && NF >= 5 { print $4; exit }' "$work/slack.log"; }
leak_fast=$(leakage fast)
leak_slow=$(leakage slow)

# ROUTE
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json")

number='^-?[0-9]+(\.[0-9]+)?$'
if [[ ! $setup =~ $number || ! $hold =~ $number || ! $violations =~ ^[0-9]+$ ]]; then
  echo "no slack or violation count: see build/flow/slack.log and $logs/5_2_route.json" >&2
  exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"

# Liberty leakage in uA at each library's supply, an estimate beside the pd bench
python3 - "$leak_fast" "$leak_slow" <<'PY'
import sys
for name, watts, volts in (("leak_fast_ua", sys.argv[1], 1.32), ("leak_slow_ua", sys.argv[2], 1.08)):
    print(f"{name} = {1e6 * float(watts) / volts:.6g}")
PY
