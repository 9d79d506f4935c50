#!/usr/bin/env bash
# Stock OpenROAD flow on tick_counter, timed at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."

export KALVIN_ROOT=$PWD
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work=$PWD/build/flow
logs=$work/logs/sky130hd/tick_counter/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")

rm -rf "$work"
mkdir -p "$work"

# the flow up to its final report (extraction and timing), without the GDS merge
if ! "${orfs[@]}" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the stock flow failed (log $work/flow.log)"
    exit 1
fi
"${orfs[@]}" run RUN_SCRIPT="$PWD/flow/report.tcl" RUN_LOG_NAME_STEM=kalvin_report > "$work/report.log" 2>&1 || true

status=0
for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    line=$(grep -E "^$figure = -?[0-9]+(\.[0-9]+)?$" "$work/report.log" | tail -n 1 || true)
    if [ -z "$line" ]; then
        echo "flow: no $figure in $work/report.log"
        status=1
    else
        echo "$line"
    fi
done

# violations left by the detailed router, from its own metrics
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json" 2>/dev/null || true)
if [ -z "$violations" ]; then
    echo "flow: no detailed-route violation count in $logs/5_2_route.json"
    status=1
else
    echo "route_violations = $violations"
fi

# wall and CPU minutes of the flow and its report ('times' in this shell sees its children)
times > "$work/times.txt"
awk -v wall="$SECONDS" 'NR == 2 {
    split($1, user, "m"); split($2, kernel, "m")
    printf "flow: %.1f wall minutes, %.1f CPU minutes\n", wall / 60, (user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]) / 60
}' "$work/times.txt"
exit $status
