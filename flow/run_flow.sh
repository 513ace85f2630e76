#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
results="$work/results/sky130hd/adc_logic/base"
libraries="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

rm -rf "$work" && mkdir -p "$work"
cd "$work"
export PROJECT_ROOT="$root" TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > flow.log 2>&1 || { tail -40 flow.log; echo "logic_flow: the flow failed" >&2; exit 1; }

for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    FLOW_RESULTS="$results" CORNER_LIB="$libraries/sky130_fd_sc_hd__${corner#*:}.lib" \
        openroad -exit -no_init "$root/flow/report_slack.tcl" > "slack_${corner%%:*}.rpt" 2>&1
done

cd "$root"
python3 -m measure.flow_figures "$work/logs/sky130hd/adc_logic/base/5_2_route.log" \
    "$work/slack_slow.rpt" "$work/slack_fast.rpt"
