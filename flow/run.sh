#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

rm -rf "$work"
mkdir -p "$work"

# tracks on the cells' grid
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
done > "$work/make_tracks.tcl"

cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# worst slack of each corner, after the final report
cat > "$work/corner_slack.tcl" <<'TCL'
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $report a]
        puts $file "corner $corner $check"
        close $file
        report_checks -corner $corner -path_delay $delay -format slack_only -digits 4 >> $report
    }
}
TCL

# One thread, as the flow shares the machine with simulations. abc hangs when
# TMPDIR is long, so Yosys gets a short one.
TMPDIR=/tmp make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    KAOFLUX_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
}

python3 "$root/scripts/flow_figures.py" \
    "$work/reports/$platform/kf_ctrl/base" \
    "$work/logs/$platform/kf_ctrl/base"
