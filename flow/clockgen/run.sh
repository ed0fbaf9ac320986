#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
flow_dir=$root/flow/clockgen
work=$root/build/flow/clockgen
results=$work/results/ihp-sg13g2/clockgen/base
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "clockgen flow: $1 (log: $2)" >&2
    tail -n 40 "$2" >&2
    exit 1
}

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" "$@"
}

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
orfs NUM_CORES=1 cts >"$work/flow.log" 2>&1 || fail "the flow failed up to the clock tree" "$work/flow.log"
orfs NUM_CORES=2 >>"$work/flow.log" 2>&1 || fail "the flow failed after the clock tree" "$work/flow.log"
end=$(date +%s)
echo "flow_seconds = $((end - start))" >"$work/flow_time.txt"

# SIGN-OFF TIMING
# One openroad session for each corner, with only that corner's Liberty.
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$work/timing_$corner.rpt
    STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIB=$lib \
        STA_SDC=$flow_dir/constraint.sdc STA_CORNER=$corner \
        openroad -no_init -no_splash -exit "$flow_dir/sta.tcl" >"$report" 2>&1 ||
        fail "the $corner timing failed" "$report"
done
