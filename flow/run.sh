#!/bin/bash
# ------------------------------------------------------------------------------
# run.sh    Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: run.sh WORK_FOLDER" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
project=$(dirname "$here")
work=$(realpath -m "$1")
: "${FLOW_HOME:?FLOW_HOME must name the installed OpenROAD-flow-scripts flow folder}"

# ---------------------------------------------------------------- work folder
# Runs stay out of the tools and out of committed paths.
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*)
        echo "run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
    "$project/build/"*) ;;
    "$project/"*)
        echo "run.sh: $work is a committed path; use a folder under build/" >&2; exit 2 ;;
esac

# A fresh run every time, since make does not see a changed configuration.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing_* "$work"/flow.log

results=$work/results/ihp-sg13g2/lewstim_ctrl/base
reports=$work/reports/ihp-sg13g2/lewstim_ctrl/base
logs=$work/logs/ihp-sg13g2/lewstim_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# ---------------------------------------------------------------- flow
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=base NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))" > "$work/flow_time.txt"

# ---------------------------------------------------------------- timing
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! LEWSTIM_CORNER=$corner LEWSTIM_LIB=$lib LEWSTIM_RESULTS=$results \
            LEWSTIM_SDC=$here/lewstim_ctrl.sdc LEWSTIM_REPORT=$work/timing_$corner.txt \
            openroad -no_init -exit -threads 1 "$here/sta.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# ---------------------------------------------------------------- figures
python3 "$here/figures.py" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$work/timing_slow.txt" "$work/timing_fast.txt"
