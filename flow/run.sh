#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD-flow-scripts flow in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout; do
    command -v $tool >/dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")
setting() { "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"; }

# FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! "${orfs[@]}" > flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "the flow failed; its log is build/flow/flow.log" >&2
    exit 1
fi
echo "flow took $((SECONDS - start)) s" >&2

results=$work/$(setting RESULTS_DIR)
reports=$work/$(setting REPORTS_DIR)
logs=$work/$(setting LOG_DIR)
[ -f "$results/6_final.odb" ] || { echo "the flow left no 6_final.odb" >&2; exit 1; }

# TIMING
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    if ! LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing_$corner.rpt" 2>&1; then
        tail -20 "timing_$corner.rpt" >&2
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
done

# FIGURES
python3 "$root/flow/report.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    timing_slow.rpt timing_fast.rpt
