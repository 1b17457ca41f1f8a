#!/bin/sh
# ============================================================================
# run.sh  stock OpenROAD flow and routed timing of rx_sequencer
# ============================================================================
set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- setup
root=$(pwd)
bench=$root/benches/flow
work=${SIGNOFF_DIR:-build/flow}
case $work in
    /*) ;;
    *)  work=$root/$work ;;
esac

[ -f "$bench/config.mk" ] || fail "run from the project's root"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME holds no OpenROAD-flow-scripts"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT holds no sky130A"

orfs() {
    make -s --no-print-directory -C "$FLOW_HOME" \
        DESIGN_CONFIG="$bench/config.mk" WORK_HOME="$work/orfs" "$@"
}

# The flow's own values, so that the corners and folders are set in one place
flow_value() {
    value=$(orfs "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}

results=$(flow_value RESULTS_DIR)
reports=$(flow_value REPORTS_DIR)
logs=$(flow_value LOG_DIR)
slow_lib=$(flow_value SLOW_LIB_FILES)
fast_lib=$(flow_value FAST_LIB_FILES)

# ---------------------------------------------------------------- flow
rm -rf "$work/orfs" "$work/timing"
mkdir -p "$work/orfs" "$work/timing"

if ! orfs finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" \
            "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "the flow wrote no $file"
done

# ---------------------------------------------------------------- timing
# One session per corner with only that corner's Liberty loaded
for corner in slow fast; do
    if [ "$corner" = slow ]; then lib=$slow_lib; else lib=$fast_lib; fi
    if ! TIMING_DB="$results/6_final.odb" TIMING_SPEF="$results/6_final.spef" \
         TIMING_LIB="$lib" TIMING_SDC="$bench/constraint.sdc" \
         TIMING_OUT="$work/timing/$corner.txt" \
         TIMING_REPORT="$work/timing/$corner.rpt" \
         openroad -no_init -exit -threads 1 "$bench/timing.tcl" \
             >"$work/timing/$corner.log" 2>&1; then
        tail -n 20 "$work/timing/$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
    [ -s "$work/timing/$corner.txt" ] || fail "no figures from the $corner corner"
done

# ---------------------------------------------------------------- figures
python3 "$bench/figures.py" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    "$work/timing/slow.txt" "$work/timing/fast.txt"
