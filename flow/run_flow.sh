#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$project/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ENVIRONMENT
[[ -n ${SIGNOFF_DIR:-} ]] || fail "SIGNOFF_DIR is not set"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
for tool in make yosys openroad python3 timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

work=$SIGNOFF_DIR/orfs
mkdir -p "$work"
results=$work/results/sky130hd/trim_sequencer/base
logs=$work/logs/sky130hd/trim_sequencer/base
reports=$work/reports/sky130hd/trim_sequencer/base
timing=$work/timing
mkdir -p "$timing"

# Make runs from the work folder, because the stock scripts drop scratch files in the current directory.
make_args=(--no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work")

show_log() {
    echo "flow: last lines of $1:" >&2
    tail -n 25 "$1" | sed 's/^/    /' >&2
}

# STAGES
run_stage() {
    local target=$1 minutes=$2 status=0
    local log=$work/make_$target.log
    (cd "$work" && timeout --kill-after=30 "${minutes}m" make "${make_args[@]}" "$target") >"$log" 2>&1 || status=$?
    if ((status == 124 || status == 137)); then
        show_log "$log"
        fail "stage $target timed out after $minutes minutes"
    elif ((status != 0)); then
        show_log "$log"
        fail "stage $target failed with exit code $status"
    fi
}

run_stage synth 4
run_stage floorplan 3
run_stage place 4
run_stage cts 3
run_stage route 8
run_stage finish 4

for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# TIMING, ONE CORNER A SESSION
library() {
    (cd "$work" && make "${make_args[@]}" "print-$1") | sed -n "s/^$1: //p"
}

for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty=$(library "$name") || fail "make could not print $name"
    [[ -n $liberty && -f $liberty ]] || fail "$name names no Liberty file: '$liberty'"

    status=0
    TERNEG_CORNER=$corner TERNEG_LIBERTY=$liberty TERNEG_RESULTS=$results TERNEG_TIMING_DIR=$timing \
        timeout --kill-after=30 5m openroad -no_init -no_splash -exit -threads 1 "$flow_dir/corner_timing.tcl" \
        >"$timing/$corner.log" 2>&1 || status=$?
    if ((status != 0)); then
        show_log "$timing/$corner.log"
        fail "timing at the $corner corner failed with exit code $status"
    fi
done

# FIGURES
python3 "$flow_dir/flow_figures.py" --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
    --timing-dir "$timing"
