#!/usr/bin/env bash
# Skomon sequencer through the stock OpenROAD flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
flow_home=$(realpath -m "$FLOW_HOME")
if [[ $work/ == "$flow_home"/* ]]; then
  echo "run.sh: the work folder must lie outside $FLOW_HOME" >&2
  exit 2
fi

# Keep an outer make's flags out of the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=1)
results="$work/results/ihp-sg13g2/skomon_seq/base"
logs="$work/logs/ihp-sg13g2/skomon_seq/base"

# Run the flow to the routed, filled block
echo "flow: synthesis to finish, log in $work/flow.log"
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the stock flow failed" >&2
  exit 1
fi

# Check the block in one openroad session each
platform_dir="$FLOW_HOME/platforms/ihp-sg13g2"
for check in route slow fast; do
  echo "flow: $check checks, log in $work/report_$check.log"
  if ! SKOMON_CHECK=$check SKOMON_RESULTS="$results" SKOMON_WORK="$work" \
      SKOMON_SDC="$flow_dir/constraint.sdc" PLATFORM_DIR="$platform_dir" \
      openroad -no_init -no_splash -threads 1 -exit "$flow_dir/report.tcl" > "report_$check.log" 2>&1; then
    tail -n 30 "report_$check.log" >&2
    echo "flow: the $check checks failed" >&2
    exit 1
  fi
done

# Read one figure, failing when it is missing or not a number
figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "flow: no $1 in $2" >&2
    exit 1
  fi
  echo "$value"
}

# Detailed-route DRC count from the router's own metrics
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || { echo "flow: no detailed-route DRC count" >&2; exit 1; }

antenna=$(figure antenna_violations report_route.log)
unrouted=$(figure unrouted_nets report_route.log)
setup_slow=$(figure setup_slack_slow_ns report_slow.log)
hold_slow=$(figure hold_slack_slow_ns report_slow.log)
setup_fast=$(figure setup_slack_fast_ns report_fast.log)
hold_fast=$(figure hold_slack_fast_ns report_fast.log)

# Sum the max slew, capacitance and fanout violators of both Liberty corners
electrical=0
electrical_names=()
for corner in slow fast; do
  for kind in slew capacitance fanout; do
    count=$(figure "max_${kind}_violations_$corner" "report_$corner.log")
    electrical=$((electrical + count))
    electrical_names+=("max_${kind}_violations_$corner = $count")
  done
done

# Print the figures
echo "flow: $drc routing DRC, $antenna antenna, $unrouted unrouted, $electrical max slew, capacitance and fanout"
printf '%s\n' "${electrical_names[@]}"
echo "violations = $((drc + antenna + unrouted + electrical))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
