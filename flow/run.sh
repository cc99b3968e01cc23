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

# Record the activity of ten calibrations, on the RTL and on the routed netlist
# The netlist's run gives the activity for the calibrating power, and the RTL's
# run must print the same codes, which a race in the zero-delay netlist would not.
echo "flow: activity"
kit_verilog=${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
logs=$work/logs/ihp-sg13g2/segcal_cal/base
objects=$work/objects/ihp-sg13g2/segcal_cal/base
for netlist in rtl routed; do
  if [ "$netlist" = rtl ]; then
    design=$project/rtl/segcal_cal.sv
  else
    design=$work/results/ihp-sg13g2/segcal_cal/base/6_final.v
  fi
  if ! iverilog -g2012 -s segcal_cal_activity_tb -o "$objects/activity_$netlist.vvp" "$project/tb/segcal_cal_activity_tb.sv" \
      "$design" "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v" > "$logs/7_activity_$netlist.log" 2>&1 \
      || ! vvp -n "$objects/activity_$netlist.vvp" "+vcd=$objects/activity_$netlist.vcd" >> "$logs/7_activity_$netlist.log" 2>&1; then
    grep -v 'sorry: ifnone' "$logs/7_activity_$netlist.log" | tail -n 20 >&2
    echo "error: the activity run on the $netlist logic failed; see build/flow/logs/ihp-sg13g2/segcal_cal/base/7_activity_$netlist.log" >&2
    exit 1
  fi
  grep '^calibration ' "$logs/7_activity_$netlist.log" > "$objects/activity_$netlist.txt" || true
done
if [ "$(grep -c ', busy 0$' "$objects/activity_routed.txt")" -ne 10 ] || grep -q '[xz]' "$objects/activity_routed.txt" \
    || ! diff "$objects/activity_rtl.txt" "$objects/activity_routed.txt" >&2; then
  echo "error: the routed netlist did not end ten calibrations as the RTL did" >&2
  exit 1
fi

# Report the power of the routed logic, idle and calibrating, with the flow's own OpenROAD
openroad=$FLOW_HOME/../tools/install/OpenROAD/bin/openroad
[ -x "$openroad" ] || openroad=$(command -v openroad || true)
if [ -z "$openroad" ]; then
  echo "error: no openroad beside the flow or on the PATH" >&2
  exit 1
fi
echo "flow: power"
power_log=$logs/7_power.log
if ! FLOW_RESULTS=$work/results/ihp-sg13g2/segcal_cal/base FLOW_REPORTS=$work/reports/ihp-sg13g2/segcal_cal/base \
    FLOW_ACTIVITY=$objects/activity_routed.vcd PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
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
