#!/usr/bin/env bash
# Stock OpenROAD flow of legramp_ctrl on sky130hd, routed, timed at the slow and fast corners, with
# the power of a real conversion's switching activity.
# With --reports-only WORK it only reads the reports of an earlier run in WORK.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

if [ "${1:-}" = "--reports-only" ]; then
  work=${2:?--reports-only needs a work folder}
else
  work=$root/build/flow
  log=$work/flow.log
  : "${FLOW_HOME:?FLOW_HOME is not set}"
  : "${PDK_ROOT:?PDK_ROOT is not set}"
  rm -rf "$work"
  mkdir -p "$work"

  # ACTIVITY
  # One full-ramp conversion of the controller in Icarus, dumped for both power reports.
  activity=$work/activity.vcd
  if ! make -s -C "$root/logic" activity ACTIVITY="$activity" > "$work/activity.log" 2>&1; then
    cat "$work/activity.log" >&2
    fail "the activity simulation failed, see $work/activity.log"
  fi
  [ -s "$activity" ] || fail "no activity file $activity"

  # FLOW
  # The whole controller, then the column's latches alone, whose power and area are the part that
  # a bank repeats for every column. Each reads the activity at its own instance of the testbench.
  start=$(date +%s)
  if ! LEGRAMP_ACTIVITY="$activity" LEGRAMP_ACTIVITY_SCOPE=tb_legramp_activity/dut \
      make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      LEGRAMP_ROOT="$root" NUM_CORES="${NUM_CORES:-$(nproc)}" finish > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    fail "the stock flow failed, see $log"
  fi
  mkdir -p "$work/column"
  if ! LEGRAMP_ACTIVITY="$activity" LEGRAMP_ACTIVITY_SCOPE=tb_legramp_activity/dut/column \
      make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/column.mk" WORK_HOME="$work/column" \
      LEGRAMP_ROOT="$root" NUM_CORES="${NUM_CORES:-$(nproc)}" finish > "$work/column/flow.log" 2>&1; then
    tail -n 40 "$work/column/flow.log" >&2
    fail "the stock flow of the column failed, see $work/column/flow.log"
  fi
  echo "flow: finished in $(( $(date +%s) - start )) s"
fi

# one figure of a corner report, present exactly once and numeric
figure() {
  local report=$1 name=$2 line
  line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$report" || true)
  [ "$(printf '%s' "$line" | grep -c .)" -eq 1 ] || fail "$name missing, repeated or unparsed in $report"
  printf '%s\n' "${line#* = }"
}

reports=$work/reports/sky130hd/legramp_ctrl/base
logs=$work/logs/sky130hd/legramp_ctrl/base

# ROUTE VIOLATIONS
# The router's count after its last iteration and the violations in its final report must both be
# there, and the larger is printed.
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "no route log $route_log"
[ -f "$drc_report" ] || fail "no route report $drc_report"
logged=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | grep -oE '[0-9]+' | tail -n 1 || true)
[ -n "$logged" ] || fail "no violation count in $route_log"
reported=$(grep -c 'violation type' "$drc_report" || true)
echo "route_violations = $(( logged > reported ? logged : reported ))"

# SLACK AND POWER
corners_report=$reports/legramp_corners.rpt
[ -f "$corners_report" ] || fail "no corner report $corners_report"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns power_slow_uw power_fast_uw cell_area_um2; do
  value=$(figure "$corners_report" "$name") || exit 1
  echo "$name = $value"
done
[ "$(figure "$corners_report" activity_pins)" -gt 0 ] || fail "no activity was annotated in $corners_report"

# COLUMN POWER AND AREA
# The column's power is the worse of the two corners, with the activity of a real conversion.
# The shared logic is the controller less the column, at each corner.
column_report=$work/column/reports/sky130hd/legramp_column/base/legramp_corners.rpt
[ -f "$column_report" ] || fail "no corner report $column_report"
column_pins=$(figure "$column_report" activity_pins) || exit 1
column_ports=$(figure "$column_report" ports) || exit 1
[ "$column_pins" -ge "$column_ports" ] || fail "the activity annotated $column_pins of the column's $column_ports ports"
column_area=$(figure "$column_report" cell_area_um2) || exit 1
worst=""
for corner in slow fast; do
  column=$(figure "$column_report" "power_${corner}_uw") || exit 1
  whole=$(figure "$corners_report" "power_${corner}_uw") || exit 1
  echo "power_column_${corner}_uw = $column"
  awk -v whole="$whole" -v column="$column" -v corner="$corner" \
    'BEGIN { printf "power_shared_%s_uw = %.4f\n", corner, whole - column }'
  worst=$(awk -v a="${worst:-$column}" -v b="$column" 'BEGIN { print (b > a ? b : a) }')
done
echo "column_logic_power_uw = $worst"
echo "column_cell_area_um2 = $column_area"
