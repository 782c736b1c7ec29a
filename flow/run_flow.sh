#!/usr/bin/env bash
# Output logic through the stock OpenROAD flow, then slack at each corner and the route's DRC count
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
run="${SIGNOFF_DIR:-$root/build/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
threads=2

for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "run_flow: $tool not found" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: no flow in $FLOW_HOME" >&2; exit 1; }

# Fresh run folder
work="$run/orfs"
rm -rf "$work" "$run"/sta_*.log "$run/flow.log"
mkdir -p "$work"

# KLayout and the flow's Python want a home to write to
if [ -z "${HOME:-}" ] || [ ! -w "${HOME}" ]; then
    export HOME="$run/home"
    mkdir -p "$HOME"
fi

# Flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$threads" finish > "$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log" >&2
    echo "run_flow: the flow failed, see $run/flow.log" >&2
    exit 1
fi

results="$work/results/sky130hd/output_logic/base"
reports="$work/reports/sky130hd/output_logic/base"
logs="$work/logs/sky130hd/output_logic/base"

# Slack with one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) lib="$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) lib="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    CORNER="$corner" CORNER_LIB="$lib" FINAL_ODB="$results/6_final.odb" \
        FINAL_SPEF="$results/6_final.spef" LOGIC_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
        > "$run/sta_$corner.log" 2>&1 || {
            tail -20 "$run/sta_$corner.log" >&2
            echo "run_flow: timing at $corner failed" >&2
            exit 1
        }
done

python3 "$root/scripts/flow_figures.py" \
    --timing slow="$run/sta_slow.log" --timing fast="$run/sta_fast.log" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
