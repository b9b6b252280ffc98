#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Logic through the stock OpenROAD flow, routed figures
# ------------------------------------------------------------------------------
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name a work folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
work=$(cd "$SIGNOFF_DIR" && pwd)/orfs
design=frontend_logic
results=$work/results/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
kit_libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" \
        >> "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "flow stopped at $*"; }
}

for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Synthesis, floorplan, placement
# ------------------------------------------------------------------------------

flow place

# The clock tree builder would buffer CK between its port and the divider and
# delay chains, which the phase timing forbids. CK has a dozen sinks at 20 MHz,
# so the placed block goes to routing as it is.
cp "$results/3_place.odb" "$results/4_1_cts.odb"
cp "$results/3_place.sdc" "$results/4_cts.sdc"

# ------------------------------------------------------------------------------
# Routing, fill, extraction (no GDS)
# ------------------------------------------------------------------------------

flow route
flow "$logs/6_report.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

drc=$(python3 -c "import json, sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
    "$logs/5_2_route.json") || fail "no detailed-routing violation count"

for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$kit_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
        CONTROL=$root/rtl/control.sv \
        openroad -no_init -exit -threads 1 "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 \
        || { tail -n 20 "$work/report_$corner.log" >&2; fail "timing report failed at $corner"; }
done

antenna=$(sed -n 's/^antenna violations: \([0-9][0-9]*\)$/\1/p' "$work/report_slow.log")
[[ $drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || fail "violation counts not read"
grep -h '^control cells kept' "$work/report_slow.log"
echo "violations = $((drc + antenna))"
for corner in slow fast; do
    grep -h "^slack_${corner}_ns = " "$work/report_$corner.log" || fail "no slack at $corner"
done
