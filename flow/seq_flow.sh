#!/usr/bin/env bash
# ==============================================================================
# seq_flow.sh  mahix_seq through the stock ORFS flow, then final timing
# ==============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)"
cores="${SEQ_FLOW_CORES:-2}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/mahix_seq/base"
reports="$work/reports/sky130hd/mahix_seq/base"
logs="$work/logs/sky130hd/mahix_seq/base"

# ------------------------------------------------------------------------------
# Stock flow through detailed routing and the final database
# ------------------------------------------------------------------------------

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "error: the ORFS flow failed, see $work/flow.log"
    exit 1
}

# ------------------------------------------------------------------------------
# Final timing, one corner a session
# ------------------------------------------------------------------------------

for corner in slow fast; do
    case "$corner" in
        slow) lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    SEQ_ODB="$results/6_final.odb" SEQ_SPEF="$results/6_final.spef" \
    SEQ_SDC="$root/flow/constraint.sdc" SEQ_LIB="$lib" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/final_timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "error: final timing failed at the $corner corner"
        exit 1
    }
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cd "$root"
python3 -m mahix.seq_flow \
    --timing "$work/timing_slow.log" "$work/timing_fast.log" \
    --route-log "$logs/5_2_route.log" \
    --route-report "$reports/5_route_drc.rpt"
