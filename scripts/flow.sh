#!/usr/bin/env bash
# ------------------------------------------------------------------------
# flow.sh   sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------
# Usage: bash scripts/flow.sh, from the project root. It works in
# $SIGNOFF_DIR when set, else in build/flow, and prints the figures.

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# ---------------------------------------------------------------- tools
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[[ -f $FLOW_HOME/Makefile ]] || fail "no flow Makefile in $FLOW_HOME"
for tool in make openroad yosys klayout tclsh; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# ---------------------------------------------------------------- corners
# The timing below reads the same Liberty files as the flow's own corners.
flow_variable() {
    flow_make -s "print-$1" | sed -n "s/^$1: //p"
}

corners=$(flow_variable CORNERS)
[[ $corners == "slow fast" ]] || fail "the flow's corners are '$corners', not 'slow fast'"
declare -A corner_liberty
for corner in $corners; do
    corner_liberty[$corner]=$(flow_variable "${corner^^}_LIB_FILES")
    [[ -f ${corner_liberty[$corner]} ]] || fail "no Liberty file for the $corner corner"
done

# ---------------------------------------------------------------- flow
# The flow's make rules do not see the hook or this configuration change,
# so every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

flow_make \
    NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

logs=$work/logs/sky130hd/sequencer/base
results=$work/results/sky130hd/sequencer/base

# ---------------------------------------------------------------- timing
# One corner is loaded at a time, with the flow's extracted parasitics.
for corner in $corners; do
    FLOW_RESULTS=$results \
    FLOW_LIBERTY=${corner_liberty[$corner]} \
    FLOW_SDC=$root/flow/sequencer.sdc \
    FLOW_REPORT=$work/timing_$corner.rpt \
        openroad -no_init -threads 1 -exit "$root/scripts/flow_timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
done
echo "note: slacks use the flow's OpenRCX SPEF (6_final.spef, nominal rules) at both corners" >&2

# ---------------------------------------------------------------- figures
tclsh "$root/scripts/flow_figures.tcl" \
    "$logs/5_2_route.log" "$logs/6_report.log" \
    slow "$work/timing_slow.rpt" \
    fast "$work/timing_fast.rpt"
