#!/usr/bin/env bash
# The controller (rtl/gaterail_ctrl.sv) through the stock OpenROAD flow
# (OpenROAD-flow-scripts at $FLOW_HOME, platform ihp-sg13g2) from synthesis
# to the finish step, then timed at the slow and the fast Liberty corner.
#
#   bash flow/run_ctrl.sh        (from the project's root; needs FLOW_HOME, PDK_ROOT)
#
# - The flow runs afresh each time in build/flow (WORK_HOME): its earlier
#   logs, objects, reports and results there are removed first.
# - Timing: flow/sta_corner.tcl, one OpenROAD session per corner (slow
#   1.08 V 125 C, fast 1.32 V -40 C, the kit's Liberty), on the final
#   database with the flow's OpenRCX parasitics (6_final.spef, the
#   platform's nominal rules, the same at both corners), 5 % derate late and
#   early on cells and nets.
# - Routing violations: the detailed router's log and report.
# Prints each corner's slacks, then setup_slack, hold_slack (ns, worst of
# the two corners) and route_violations as "name = value". Exits non-zero
# if the flow fails, a report is missing or a figure can't be read.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set (the kit is \$PDK_ROOT/ihp-sg13g2)}"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "run_ctrl: $tool not found" >&2; exit 1; }
done

WORK=$ROOT/build/flow
CONFIG=$ROOT/flow/ctrl/config.mk
DESIGN=gaterail_ctrl
PLATFORM=ihp-sg13g2
LIBDIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
RESULTS=$WORK/results/$PLATFORM/$DESIGN/base
REPORTS=$WORK/reports/$PLATFORM/$DESIGN/base
LOGS=$WORK/logs/$PLATFORM/$DESIGN/base

start=$(date +%s)
mkdir -p "$WORK"
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results" \
       "$WORK"/sta_*.rpt "$WORK/flow.log"

# The flow's make runs in build/flow, so that nothing it writes into its
# working folder lands under $FLOW_HOME.
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" \
        WORK_HOME="$WORK" finish) >"$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "run_ctrl: the flow failed (log: $WORK/flow.log)" >&2
    exit 1
fi
flow_end=$(date +%s)

args=()
for corner in slow fast; do
    case $corner in
        slow) lib=$LIBDIR/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$LIBDIR/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    rpt=$WORK/sta_$corner.rpt
    if ! STA_CORNER=$corner STA_LIB=$lib STA_ODB=$RESULTS/6_final.odb \
         STA_SPEF=$RESULTS/6_final.spef STA_SDC=$ROOT/flow/ctrl/constraint.sdc \
         openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/sta_corner.tcl" \
         >"$rpt" 2>&1; then
        tail -n 20 "$rpt" >&2
        echo "run_ctrl: timing at the $corner corner failed (report: $rpt)" >&2
        exit 1
    fi
    args+=(--sta "$corner=$rpt")
done

python3 "$ROOT/flow/flow_report.py" "${args[@]}" \
    --drt-log "$LOGS/5_2_route.log" --drt-rpt "$REPORTS/5_route_drc.rpt"

end=$(date +%s)
echo "wall time: flow $((flow_end - start)) s, timing and figures $((end - flow_end)) s"
echo "layout: $RESULTS/6_final.gds; flow's image: $REPORTS/final_routing.webp.png"
