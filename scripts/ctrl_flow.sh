#!/bin/bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=$root/build/ctrl_flow
results=$work/results/sky130hd/pincas_ctrl/base
logs=$work/logs/sky130hd/pincas_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rm -rf "$work"
mkdir -p "$work"

# TMPDIR=/tmp: abc hangs under a long TMPDIR
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" \
        TMPDIR=/tmp finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "ctrl_flow: the flow failed" >&2
    exit 1
fi
echo "flow_s = $((SECONDS - start))"

# a metric that is missing or not a number fails the script
metric() {
    local value
    value=$(grep -oE "\"$2\": *-?[0-9.eE+-]+" "$1" | tail -n 1 | sed 's/.*: *//') || true
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "ctrl_flow: no $2 in $1" >&2; exit 1; }
    echo "$value"
}

# short and spacing errors after detailed routing, and nets that break the antenna rule
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
die=$(metric "$logs/6_report.json" finish__design__die__area)
cells=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
echo "route_violations = $((drc + antenna))"
echo "die_area_um2 = $die"
echo "cell_area_um2 = $cells"

# the routed design timed from its own extraction, at 10 and at 20 MS/s
for period in 6.25 3.125; do
    RESULTS=$results SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
    FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib SDC=$root/flow/ctrl/constraint.sdc \
    CTRL_PERIOD=$period openroad -no_init -no_splash -exit -threads 2 "$root/flow/ctrl/slack.tcl" \
        > "$work/slack_$period.log" 2>&1 || { cat "$work/slack_$period.log" >&2; exit 1; }
    grep '^slack ' "$work/slack_$period.log" >&2 || true
done

# worst over both corners of one column of the slack lines
worst() {
    local lines
    lines=$(grep -E '^slack (slow|fast) setup -?[0-9]+\.[0-9]+ hold -?[0-9]+\.[0-9]+$' "$work/slack_$1.log") || true
    [[ $(wc -l <<< "$lines") == 2 && -n $lines ]] || { echo "ctrl_flow: slack at $1 ns unread" >&2; exit 1; }
    awk -v field="$2" 'NR == 1 || $field < worst { worst = $field } END { printf "%.3f\n", worst }' <<< "$lines"
}
setup=$(worst 6.25 4)
hold=$(worst 6.25 6)
setup_320=$(worst 3.125 4)
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "setup_slack_320_ns = $setup_320"

# the routed netlist through the same bench and reset test as the RTL
routed=$(scripts/ctrl_sim.sh ctrl_bench failures "$results/6_final.v" | sed -n 's/^failures = //p')
routed_reset=$(scripts/ctrl_sim.sh ctrl_reset unknown_outputs "$results/6_final.v" | sed -n 's/^unknown_outputs = //p')
echo "routed_failures = $routed"
echo "routed_unknown_outputs = $routed_reset"
