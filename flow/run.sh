#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow
results=$work/results/sky130hd/coqslope_ctrl/base
logs=$work/logs/sky130hd/coqslope_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# STOCK FLOW
# Every run starts empty, so a figure never comes from an earlier run.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "stock flow failed, see $work/flow.log"; }
for file in 6_final.v 6_final.spef 6_final.odb; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done

# ROUTE VIOLATIONS
# The last count of the detailed router is the final route's.
route_log=$logs/5_2_route.log
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
violations=$(grep 'DRT-0199\]' "$route_log" | tail -n 1 | sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p')
[ -n "$violations" ] || fail "no violation count in $route_log"

# TIMING AT EACH CORNER
# The libraries are asked of the flow itself, so both runs time what it repaired.
corner_lib() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" "print-${1}_LIB_FILES" \
    | sed -n "s/^${1}_LIB_FILES: //p"
}

setup_worst=""
hold_worst=""
for corner in slow fast; do
  report=$work/sta_$corner.log
  lib=$(corner_lib "${corner^^}")
  [ -f "$lib" ] || fail "no library for the $corner corner"
  FLOW_RESULTS=$results CORNER_LIB=$lib FLOW_SDC=$PWD/flow/coqslope_ctrl.sdc \
    sta -no_init -no_splash -exit flow/sta.tcl > "$report" 2>&1 || fail "OpenSTA failed at the $corner corner"
  if grep -q '^Error' "$report"; then
    fail "OpenSTA reported an error at the $corner corner, see $report"
  fi
  setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$report")
  hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$report")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $report"
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns" >&2
  setup_worst=$(awk -v a="$setup" -v b="${setup_worst:-$setup}" 'BEGIN { print (a < b ? a : b) }')
  hold_worst=$(awk -v a="$hold" -v b="${hold_worst:-$hold}" 'BEGIN { print (a < b ? a : b) }')
done

# SUMMARY
python3 - "$logs/6_report.json" $((SECONDS - start)) >&2 <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print("cells %d, cell area %.0f um^2, die area %.0f um^2, %s s"
      % (metrics["finish__design__instance__count__stdcell"],
         metrics["finish__design__instance__area__stdcell"],
         metrics["finish__design__die__area"], sys.argv[2]))
PY
echo "route_violations = $violations"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
