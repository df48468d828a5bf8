#!/usr/bin/env bash
# Sequencer testbench and reset test
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Build both benches
echo "compiling the sequencer testbench around the model"
iverilog -g2012 -o "$work/sequencer_tb.vvp" \
  "$root/rtl/skomon_seq.sv" "$root/rtl/skomon_model.sv" "$root/benches/logic/sequencer_tb.sv"
echo "compiling the reset test"
iverilog -g2012 -o "$work/reset_tb.vvp" "$root/rtl/skomon_seq.sv" "$root/benches/logic/reset_tb.sv"

# Take one figure from a log, failing if it is missing
figure() {
  local name=$1 log=$2 value
  value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -1)
  if [ -z "$value" ]; then
    echo "error: $log has no line '$name = N'" >&2
    exit 1
  fi
  echo "$value"
}

# Run the testbench
echo "running the sequencer testbench"
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log"
grep -v '^failures = ' "$work/sequencer_tb.log" || true
failures=$(figure failures "$work/sequencer_tb.log")

# Run the reset test from both power-up states
unknowns=0
for start in high low; do
  echo "running the reset test, PD $start at power-up"
  vvp -n "$work/reset_tb.vvp" "+start=$start" > "$work/reset_$start.log"
  grep -v '^reset_unknowns = ' "$work/reset_$start.log" || true
  unknowns=$(( unknowns + $(figure reset_unknowns "$work/reset_$start.log") ))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
