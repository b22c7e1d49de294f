#!/bin/sh
# ============================================================================
# run.sh : control logic through the stock OpenROAD flow
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design="-C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk FLOW_HOME=$FLOW_HOME WORK_HOME=$work"
results=$work/results/sky130hd/diereg_ctrl/base
reports=$work/reports/sky130hd/diereg_ctrl/base
logs=$work/logs/sky130hd/diereg_ctrl/base

# Flow from synthesis to GDS
rm -rf "$work"
mkdir -p "$work"
if ! make $design NUM_CORES="${NUM_CORES:-2}" > "$work/flow.txt" 2>&1; then
    tail -n 30 "$work/flow.txt" >&2
    echo "run.sh: the flow failed, see $work/flow.txt" >&2
    exit 1
fi

# Each corner in its own session, with its own input hold
for corner in slow fast; do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(make -s $design "print-$key" | sed -n "s/^$key: //p")
    test -n "$lib"
    hold=$(printf 'source %s; puts [pins::liberty_hold %s]\n' "$root/meas/pins.tcl" "$corner" | tclsh)
    test -n "$hold"
    FLOW_RESULTS=$results FLOW_LIB=$lib FLOW_SDC=$root/flow/diereg_ctrl.sdc FLOW_HOLD=$hold \
        openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" > "$work/sta_$corner.txt" 2>&1
done

tclsh "$root/meas/flow.tcl" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
    slow "$work/sta_slow.txt" fast "$work/sta_fast.txt"
