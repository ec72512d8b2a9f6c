#!/usr/bin/env bash
set -euo pipefail

out=build/logic/bench
rtl=(rtl/clear_sync.sv rtl/pa_ctrl.sv)
mkdir -p "$out"

# BUILD
iverilog -g2012 -Wall -o "$out/tb_pa_ctrl.vvp" "${rtl[@]}" logic/tb_pa_ctrl.sv
iverilog -g2012 -Wall -o "$out/tb_pa_ctrl_reset.vvp" "${rtl[@]}" logic/tb_pa_ctrl_reset.sv

# RUN
vvp -n "$out/tb_pa_ctrl.vvp" > "$out/tb_pa_ctrl.log"
vvp -n "$out/tb_pa_ctrl_reset.vvp" > "$out/tb_pa_ctrl_reset.log"

# RESULTS
# A figure is printed only from a RESULT line that the simulation wrote at its end.
result() {
  local log=$1 pattern=$2 value
  value=$(sed -n "s/^RESULT $pattern\$/\1/p" "$log")
  if [[ ! $value =~ ^[0-9]+$ ]]; then
    grep FAIL "$log" | head -5 >&2 || true
    echo "no result in $log" >&2
    exit 1
  fi
  echo "$value"
}

failures=$(result "$out/tb_pa_ctrl.log" 'checks [0-9]* failures \([0-9-]*\)')
unknown=$(result "$out/tb_pa_ctrl_reset.log" 'samples [0-9]* unknown \([0-9-]*\)')

grep FAIL "$out/tb_pa_ctrl.log" | head -20 >&2 || true
grep -E "FAIL|UNKNOWN" "$out/tb_pa_ctrl_reset.log" | head -20 >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
