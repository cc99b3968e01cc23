#!/usr/bin/env bash
# Calibration logic through the OpenROAD flow
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
log=$work/flow.log
cores=${NUM_CORES:-2}

# Check the flow and the kit's platform
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts" >&2
  exit 1
fi
if [ ! -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ]; then
  echo "error: no ihp-sg13g2 platform under $FLOW_HOME/platforms" >&2
  exit 1
fi

# Start from an empty work folder, because the flow does not see a changed setting
rm -rf "$work"
mkdir -p "$work"

# Run each stage from the work folder, since the flow drops scratch files where it starts
cd "$work"
echo "running the OpenROAD flow on rtl/segcal_cal.sv with $cores threads, log in build/flow/flow.log"
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -f "$FLOW_HOME/Makefile" --no-print-directory \
      DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
      "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "error: the flow stopped in $stage; see build/flow/flow.log" >&2
    exit 1
  fi

  # Stop on any warning of the timer, because it drops a constraint that it cannot read
  if grep -q '\[WARNING STA-' "$log"; then
    grep '\[WARNING STA-' "$log" | sort -u >&2
    echo "error: OpenSTA warned in $stage; see build/flow/flow.log" >&2
    exit 1
  fi
done

# Check that the flow left its final database and metrics
for file in results/ihp-sg13g2/segcal_cal/base/6_final.odb logs/ihp-sg13g2/segcal_cal/base/6_report.json; do
  if [ ! -s "$file" ]; then
    echo "error: the flow left no build/flow/$file" >&2
    exit 1
  fi
done

# Report the power of the routed logic, idle and calibrating, with the flow's own OpenROAD
openroad=$FLOW_HOME/../tools/install/OpenROAD/bin/openroad
[ -x "$openroad" ] || openroad=$(command -v openroad || true)
if [ -z "$openroad" ]; then
  echo "error: no openroad beside the flow or on the PATH" >&2
  exit 1
fi
echo "flow: power"
power_log=$work/logs/ihp-sg13g2/segcal_cal/base/7_power.log
if ! FLOW_RESULTS=$work/results/ihp-sg13g2/segcal_cal/base FLOW_REPORTS=$work/reports/ihp-sg13g2/segcal_cal/base \
    PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    "$openroad" -no_init -exit "$project/flow/power.tcl" > "$power_log" 2>&1 \
    || grep -q '^error:' "$power_log"; then
  tail -n 30 "$power_log" >&2
  echo "error: the power report failed; see build/flow/logs/ihp-sg13g2/segcal_cal/base/7_power.log" >&2
  exit 1
fi
if grep -q '\[WARNING STA-' "$power_log"; then
  grep '\[WARNING STA-' "$power_log" | sort -u >&2
  echo "error: OpenSTA warned in the power report; see build/flow/logs/ihp-sg13g2/segcal_cal/base/7_power.log" >&2
  exit 1
fi
echo "flow: done"
