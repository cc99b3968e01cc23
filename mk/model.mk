# Model of the channel and its s-curve

SCURVE_VVP := $(COSIM_DIR)/scurve_cosim.vvp
SCURVE_OUT := build/scurve

.PHONY: model-cosim scurve

# Compile the calibration logic with the charge bisection for d_cosim
model-cosim: icarus-tools
	@mkdir -p $(COSIM_DIR)
	@echo "compiling $(SCURVE_VVP)"
	$(IVERILOG) $(CAL_FLAGS) -s scurve_cosim -o $(SCURVE_VVP) $(CAL_RTL) rtl/segcal_cal_cosim.sv benches/scurve_cosim.sv

# Fit the model at each corner from the sign-off decks, against the channel's bisected threshold
# The parameters are copied to model/params and the s-curves plotted.
scurve: tools all
	@echo "running the s-curve bench at tt, ss and ff in $(SCURVE_OUT)"
	$(SIGNOFF) sim $(CONFIG) scurve --corner tt,ss,ff --samples 0 -j $(JOBS) --out $(SCURVE_OUT)
	$(PYTHON) -m scripts.plot_scurve $(SCURVE_OUT) model/params doc/plots/scurve.png
