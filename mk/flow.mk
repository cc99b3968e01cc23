# Calibration logic through the OpenROAD flow

FLOW_WORK := build/flow
FLOW_DONE := $(FLOW_WORK)/reports/ihp-sg13g2/segcal_cal/base/power_calibrating_fast.json
FLOW_INPUTS := rtl/segcal_cal.sv flow/run.sh flow/config.mk flow/segcal_cal.sdc \
	flow/make_tracks.tcl flow/fastroute.tcl flow/corner_slack.tcl flow/power.tcl tb/segcal_cal_activity_tb.sv

.PHONY: flow flow-figures

# Run the flow again whenever the RTL or a setting is newer than its metrics
flow: $(FLOW_DONE)

$(FLOW_DONE): $(FLOW_INPUTS)
	flow/run.sh

# Print the slack, route violations, cell area and power of the routed logic
flow-figures: flow
	$(PYTHON) -m scripts.flow_figures $(FLOW_WORK)
