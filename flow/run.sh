#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
results=$work/results/sky130hd/sprig_ready/base
reports=$work/reports/sky130hd/sprig_ready/base
logs=$work/logs/sky130hd/sprig_ready/base

# corners
# the slow corner is the cold one because sky130hd cells at 1.60 V are slower at -40 C than at 100 C, and the
# fast one is cold too because at 1.95 V it leaves the least hold slack
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export PROJECT_ROOT=$root
export NUM_CORES=$(nproc)
# yosys-abc can hang where TMPDIR is long and TERM is unset
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = //p" "$log")
    [[ $value =~ ^-?[0-9]{1,3}(\.[0-9]+)?$ ]] || fail "no figure $name in $log"
    echo "$value"
}

# verilog to routed gds
# lvs of READY is not run because the stock flow's lvs target fails as installed
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "the flow failed, see $out/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow left no $results/$file"
done

# timing at each corner, one liberty per session
declare -A figures
antenna=0
for corner in slow fast; do
    log=$out/timing_$corner.log
    libs=${corner^^}_LIB_FILES
    TIMING_CORNER=$corner TIMING_LIB=${!libs} TIMING_RESULTS=$results \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner failed, see $log"
    if grep -q '^\[ERROR' "$log"; then
        fail "timing at the $corner corner reported an error, see $log"
    fi
    figures[setup_$corner]=$(figure "setup_slack_${corner}_ns" "$log")
    figures[hold_$corner]=$(figure "hold_slack_${corner}_ns" "$log")
    nets=$(sed -n 's/^antenna_nets = \([0-9]\+\)$/\1/p' "$log")
    [[ -n $nets ]] || fail "no antenna count in $log"
    if (( nets > antenna )); then
        antenna=$nets
    fi
done

# routed violations
# the router leaves its marker file empty when it ends clean, so the count must agree with its metrics
[[ -f $reports/5_route_drc.rpt ]] || fail "the flow left no $reports/5_route_drc.rpt"
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[[ $drc == "$metric" ]] || fail "the DRC report has $drc markers, the route metrics $metric"

echo "setup_slack_slow_ns = ${figures[setup_slow]}"
echo "setup_slack_fast_ns = ${figures[setup_fast]}"
echo "hold_slack_slow_ns = ${figures[hold_slow]}"
echo "hold_slack_fast_ns = ${figures[hold_fast]}"
echo "route_violations = $((drc + antenna))"
