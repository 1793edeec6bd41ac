#!/usr/bin/env bash
# Ebecal logic place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
config=$root/flow/config.mk
results=$run/results/sky130hd/ebecal/base
logs=$run/logs/sky130hd/ebecal/base
export NUM_CORES=2

flow_make=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run")
setting() {
    "${flow_make[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# Start from an empty run folder
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results timing.log

# Run the stock flow to detailed routing
echo "flow: synthesis to detailed routing in $run"
start=$(date +%s)
if ! "${flow_make[@]}" route > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "flow: the stock flow failed, see $run/flow.log"
    exit 1
fi

# Time the routed block at both corners
echo "flow: extraction and timing of the routed block"
export EBECAL_ROUTED=$results/5_route.odb EBECAL_SDC=$root/flow/ebecal.sdc
export SLOW_LIB_FILES=$(setting SLOW_LIB_FILES) FAST_LIB_FILES=$(setting FAST_LIB_FILES) RCX_RULES=$(setting RCX_RULES)
if ! openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$root/flow/timing.tcl" > timing.log 2>&1; then
    tail -n 30 timing.log
    echo "flow: timing failed, see $run/timing.log"
    exit 1
fi
grep -E '^(size|slow|fast) ' timing.log

# Read the figures
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
setup=$(sed -n 's/^setup_slack_ns \(-\{0,1\}[0-9.][0-9.]*\)$/\1/p' timing.log)
hold=$(sed -n 's/^hold_slack_ns \(-\{0,1\}[0-9.][0-9.]*\)$/\1/p' timing.log)
for figure in violations setup hold; do
    if [ -z "${!figure}" ]; then
        echo "flow: no $figure figure could be read"
        exit 1
    fi
done

# Report the run's cost
times > cpu.txt
echo "flow: $(( $(date +%s) - start )) s wall, $(awk 'NR == 2 {print $1 " user and " $2 " system"}' cpu.txt) CPU time"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
