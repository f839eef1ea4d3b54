#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}/seq_flow")
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rm -rf "$run"
mkdir -p "$run"

# STOCK FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
        NUM_CORES=2 > "$run/flow.log" 2>&1; then
    tail -30 "$run/flow.log" >&2
    echo "flow failed, log in $run/flow.log" >&2
    exit 1
fi
results=$run/results/sky130hd/fgtrim_seq/base
metrics=$run/logs/sky130hd/fgtrim_seq/base

# ROUTING
# The DRC report is left empty when routing is clean, so the count comes from the
# router's metrics, where a missing entry fails.
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' \
    "$metrics/5_2_route.json" detailedroute__route__drc_errors)
[[ $violations =~ ^[0-9]+$ ]] || { echo "unreadable violation count: $violations" >&2; exit 1; }

# SLACK AT EACH CORNER
slack() {
    local log=$run/slack_$1.log
    LIBERTY=$libs/sky130_fd_sc_hd__$2.lib RESULTS=$results \
        openroad -no_init -exit -threads 2 "$root/flow/slack.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; return 1; }
    sed -n 's/^slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log" | grep . \
        || { echo "no slack in $log" >&2; return 1; }
}
slow=$(slack slow ss_100C_1v60)
fast=$(slack fast ff_n40C_1v95)

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
