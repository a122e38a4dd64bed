#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$project/build/flow/orfs}")

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for needed in "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
              "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
              /opt/signoff/sdc.tcl; do
    test -f "$needed" || { echo "flow/run.sh: $needed is missing" >&2; exit 1; }
done

# STOCK FLOW
# Every work folder of the stock flow lies under WORK_HOME, so nothing is written into FLOW_HOME.
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish

# ROUTED RESULT
results="$work/results/sky130hd/pll_ctrl/base"
for name in 6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.gds; do
    test -s "$results/$name" || { echo "flow/run.sh: $results/$name is missing" >&2; exit 1; }
done
