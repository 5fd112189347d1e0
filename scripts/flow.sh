#!/usr/bin/env bash
# BHARS controller through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-1}
config=$root/flow/config.mk
results=$run/results/sky130hd/bhars_ctrl/base
logs=$run/logs/sky130hd/bhars_ctrl/base

# Yosys's abc can hang on a long TMPDIR when TERM is unset
export TMPDIR=/tmp

# Keep the flow at the full-speed period
unset CLOCK_PERIOD_NS

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v openroad > /dev/null || fail "openroad is not on PATH"

flow_make() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" \
        NUM_CORES="$cores" "$@"
}

flow_variable() {
    local value
    value=$(flow_make -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "$1 is empty in $config"
    echo "$value"
}

# Start from an empty run folder
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$(date +%s)

# Run the flow to the routed, extracted design
echo "flow: stock flow in $run on $cores cores"
if ! flow_make finish > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    fail "the stock flow failed, see $run/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "$results/$file is missing"
done
echo "flow: routed in $(( $(date +%s) - start )) s"

# Count violations after detailed routing
# DRC errors and antenna violations of the router both count.
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
keys = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
]
missing = [key for key in keys if key not in metrics]
if missing:
    sys.exit("flow: route metrics lack " + ", ".join(missing))
print(sum(int(metrics[key]) for key in keys))
PYTHON
) || fail "route violations could not be read"

# Time the routed design
# The full-speed period at the slow and fast corners, then the low-voltage
# mode at 40 ns on its own library.
slow=$(flow_variable SLOW_LIB_FILES)
fast=$(flow_variable FAST_LIB_FILES)
low=$(flow_variable LOW_VOLTAGE_LIB_FILES)

run_timing() {
    local name=$1 corners=$2 period=$3
    echo "flow: timing $name at $period ns"
    if ! RESULTS_DIR=$results TIMING_SDC=$root/flow/bhars_ctrl.sdc \
        TIMING_CORNERS=$corners CLOCK_PERIOD_NS=$period \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
        > "$run/timing_$name.log" 2>&1; then
        tail -n 20 "$run/timing_$name.log" >&2
        fail "timing $name failed, see $run/timing_$name.log"
    fi
}

figure() {
    local value
    value=$(sed -n "s/^$2 = \(-\?[0-9][0-9.]*\)$/\1/p" "$run/timing_$1.log")
    [ -n "$value" ] || fail "$2 not found in $run/timing_$1.log"
    echo "$value"
}

run_timing full "slow $slow fast $fast" 20
run_timing low "low $low" 40

setup=$(figure full setup_slack_ns)
hold=$(figure full hold_slack_ns)
late=$(figure full derate_late_pct)
early=$(figure full derate_early_pct)
setup_low=$(figure low setup_slack_ns)
hold_low=$(figure low hold_slack_ns)
slew_low=$(figure low slew_slack_ns)
slews_low=$(figure low slew_violations)
derate=$(python3 -c "print(f'{min($late, $early):.3f}')")
echo "flow: derate read back as $late % late and $early % early"
times > "$run/cpu.txt"
echo "flow: done in $(( $(date +%s) - start )) s wall, CPU of the tools $(tail -n 1 "$run/cpu.txt") (user, system)"

# Print figures
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
echo "setup_slack_low_ns = $setup_low"
echo "hold_slack_low_ns = $hold_low"
echo "slew_slack_low_ns = $slew_low"
echo "slew_violations_low = $slews_low"
