#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=build/flow
cd "$root"
rm -rf "$work"
mkdir -p "$work"

: "${FLOW_HOME:?FLOW_HOME is not set}"
export NUM_CORES=${NUM_CORES:-4}
export TMPDIR=/tmp

fail() {
  echo "flow: $1" >&2
  exit 1
}

# SWITCHING ACTIVITY
# Power is taken with the activity of the logic testbench's conversions, from en rising to the
# first en falling. They run back to back over a staircase of input levels, so code and data
# toggle as they would in service.
iverilog -g2012 -s sar_ctrl_tb -s activity_dump -o "$work/activity.vvp" \
  rtl/sar_ctrl.sv tb/sar_ctrl_tb.sv flow/activity_dump.sv
vvp -n "$work/activity.vvp" > "$work/activity.log" 2>&1 || fail "activity run failed, see $work/activity.log"
grep -q "^activity window closed" "$work/activity.log" || fail "activity run did not reach en falling"

# PLACE AND ROUTE
( cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ) \
  > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
}

# FINAL TIMING AND POWER
results=$work/results/ihp-sg13g2/sar_ctrl/base
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 FLOW_RESULTS=$results SDC_FILE=flow/constraint.sdc \
  ACTIVITY_VCD=$work/sar_ctrl_tb.vcd STA_REPORT=$work/final_sta.rpt \
  openroad -no_init -no_splash -exit flow/final_sta.tcl > "$work/final_sta.log" 2>&1 || {
  tail -n 20 "$work/final_sta.log" >&2
  fail "final timing failed, see $work/final_sta.log"
}

# A scope that misses the testbench leaves every pin at the default activity, with no error.
annotated=$(sed -n 's/^Annotated \([0-9]*\) pin activities.*/\1/p' "$work/final_sta.log")
[[ -n $annotated && $annotated -gt 0 ]] || fail "the activity dump annotated no pin"

# FIGURES
python3 flow/report.py --timing "$work/final_sta.rpt" \
  --route-metrics "$work/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.json" \
  --route-drc "$work/reports/ihp-sg13g2/sar_ctrl/base/5_route_drc.rpt"
