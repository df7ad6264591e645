#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ENVIRONMENT
[ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ] || fail "SIGNOFF_DIR must name an existing folder"
SIGNOFF_DIR=$(cd "$SIGNOFF_DIR" && pwd)
root=$PWD
work=$SIGNOFF_DIR/orfs
export SIGNOFF_DIR PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp WORK_HOME=$work
for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow in $FLOW_HOME"
mkdir -p "$work"
results=$work/results/sky130hd/trim_logic/base

# POST-CTS HOOK
# The flow's own repair after the tree is skipped. This hook sets the port
# delays again against the built tree and repairs only then.
cat > "$work/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# FLOW
status=0
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    > "$SIGNOFF_DIR/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -30 "$SIGNOFF_DIR/flow.log" >&2
    fail "the flow failed (exit $status), see $SIGNOFF_DIR/flow.log"
fi
[ -s "$results/6_final.odb" ] || fail "no final database"

# ROUTE CHECK
# The final database is checked again with the router's own rules, fill cells
# included, and antenna violations count with the DRC markers.
cat > "$work/route_check.tcl" <<'TCL'
set report $::env(SIGNOFF_DIR)/route_drc.rpt
file delete -force $report
read_db $::env(ROUTE_ODB)
drt::check_drc -output_file $report
if {![file exists $report]} { error "check_drc wrote no report" }
set stream [open $report]
set markers [regexp -all -line {^violation type:} [read $stream]]
close $stream
set antennas [check_antennas -report_file $::env(SIGNOFF_DIR)/antennas.rpt]
if {![string is integer -strict $antennas]} { error "check_antennas gave no count" }
set stream [open $::env(SIGNOFF_DIR)/route.figures w]
puts $stream "route_violations = [expr {$markers + $antennas}]"
close $stream
TCL
rm -f "$SIGNOFF_DIR/route.figures"
ROUTE_ODB=$results/6_final.odb openroad -no_init -threads 2 -exit "$work/route_check.tcl" \
    > "$SIGNOFF_DIR/route_check.log" 2>&1 || fail "the route check failed, see $SIGNOFF_DIR/route_check.log"

# TIMING
# One corner is loaded at a time, slow with the kit's maximum RC rules and
# fast with its minimum ones.
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
for corner in slow fast; do
    case $corner in
        slow) lib=${cells}__ss_100C_1v60.lib extraction=$rules.max.calibre ;;
        fast) lib=${cells}__ff_n40C_1v95.lib extraction=$rules.min.calibre ;;
    esac
    SLACK_CORNER=$corner SLACK_DIR=$SIGNOFF_DIR SLACK_ODB=$results/6_final.odb \
    SLACK_LIB=$lib SLACK_RULES=$extraction SLACK_SDC=$root/flow/constraint.sdc \
        openroad -no_init -threads 2 -exit flow/slack.tcl > "$SIGNOFF_DIR/slack_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see $SIGNOFF_DIR/slack_$corner.log"
done

# FIGURES
names="route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns"
for step in route slow fast; do
    [ -s "$SIGNOFF_DIR/$step.figures" ] || fail "no figures from the $step step"
done
found=$(cat "$SIGNOFF_DIR/route.figures" "$SIGNOFF_DIR/slow.figures" "$SIGNOFF_DIR/fast.figures")
for name in $names; do
    count=$(printf '%s\n' "$found" | grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" || true)
    [ "$count" -eq 1 ] || fail "$name is missing or garbled"
done
[ "$(printf '%s\n' "$found" | wc -l)" -eq 5 ] || fail "unexpected lines among the figures"
printf '%s\n' "$found"
