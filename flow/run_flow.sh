#!/usr/bin/env bash
# Stock OpenROAD flow of legramp_ctrl on sky130hd, routed, timed at the slow and fast corners.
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

  # FLOW
  # The whole controller, then the column's own capture alone, whose power is the part that a bank
  # repeats for every column.
  start=$(date +%s)
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      LEGRAMP_ROOT="$root" NUM_CORES="${NUM_CORES:-$(nproc)}" finish > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    fail "the stock flow failed, see $log"
  fi
  mkdir -p "$work/column"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/column.mk" WORK_HOME="$work/column" \
      LEGRAMP_ROOT="$root" NUM_CORES="${NUM_CORES:-$(nproc)}" finish > "$work/column/flow.log" 2>&1; then
    tail -n 40 "$work/column/flow.log" >&2
    fail "the stock flow of the column failed, see $work/column/flow.log"
  fi
  echo "flow: finished in $(( $(date +%s) - start )) s"
fi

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
for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns power_slow_uw power_fast_uw; do
  line=$(grep -E "^$figure = -?[0-9]+(\.[0-9]+)?$" "$corners_report" || true)
  [ "$(printf '%s' "$line" | grep -c .)" -eq 1 ] || fail "$figure missing, repeated or unparsed in $corners_report"
  echo "$line"
done

# COLUMN POWER
column_report=$work/column/reports/sky130hd/legramp_column/base/legramp_corners.rpt
[ -f "$column_report" ] || fail "no corner report $column_report"
for corner in slow fast; do
  line=$(grep -E "^power_${corner}_uw = -?[0-9]+(\.[0-9]+)?$" "$column_report" || true)
  [ "$(printf '%s' "$line" | grep -c .)" -eq 1 ] || fail "power_${corner}_uw missing, repeated or unparsed in $column_report"
  echo "power_column_${line#power_}"
done
