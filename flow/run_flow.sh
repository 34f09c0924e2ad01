#!/usr/bin/env bash
# One design (grest_ctrl unless named) through the stock OpenROAD flow on sky130hd, from the project root
set -euo pipefail

design=${1:-grest_ctrl}
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow/$design}

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

[ $# -le 1 ] || fail "one design at most"
[ -d flow ] && [ -d rtl ] || fail "start in the project root"
[ -f "flow/$design.mk" ] && [ -f "flow/$design.sdc" ] || fail "no flow/$design.mk and flow/$design.sdc"
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in $flow_home"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

mkdir -p "$work"
work=$(cd "$work" && pwd)
# The flow's make is incremental: start each run from nothing.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/report.tcl" "$work/src"
mkdir -p "$work/src"
cp rtl/*.sv "$work/src/"

orfs() {
    (cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/$design.mk" WORK_HOME="$work" NUM_CORES=2 "$@")
}

# The whole flow, one step after another, with at most two threads in each tool
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed; see $work/flow.log"
fi

# Routing violations as detailed routing counted them after its last pass
drc=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
print(value if isinstance(value, int) else "")
' "$work/logs/sky130hd/$design/base/5_2_route.json") || true
[[ $drc =~ ^[0-9]+$ ]] || fail "detailed routing left no count of its violations"

# Electrical and antenna checks and slack of the final layout, in the flow's environment
cat > "$work/report.tcl" <<'EOF'
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation -report_unannotated

# report_check_types goes first: once slack has been computed, OpenROAD 26Q2 crashes in the
# fanout count unless report_check_types has run
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]
set antenna [check_antennas]

foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
# with no constrained path the slack is infinite
if {abs($setup) > 1e-3 || abs($hold) > 1e-3} { error "no constrained path" }
puts "figure electrical $electrical"
puts "figure antenna $antenna"
puts "figure setup [format %.3f [sta::time_sta_ui $setup]]"
puts "figure hold [format %.3f [sta::time_sta_ui $hold]]"
EOF

# make run pipes OpenROAD through tee and so hides its exit status: the figures tell instead
orfs run RUN_SCRIPT="$work/report.tcl" RUN_LOG_NAME_STEM=report > "$work/report.log" 2>&1 || true
figure() {
    local value
    value=$(sed -n "s/^figure $1 \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$work/report.log" | tail -n 1)
    [ -n "$value" ] || fail "no $1 figure from the report; see $work/report.log"
    echo "$value"
}
electrical=$(figure electrical)
antenna=$(figure antenna)
setup=$(figure setup)
hold=$(figure hold)

# routing DRC, slew, capacitance and fanout at either corner, and antenna nets
echo "violations = $((drc + electrical + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
