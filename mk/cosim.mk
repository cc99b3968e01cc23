# Calibration logic build and benches

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/segcal_cal_cosim.vvp
TRIM_VVP := $(COSIM_DIR)/trim_cosim.vvp
SEARCH_VVP := $(COSIM_DIR)/search_cosim.vvp
CARRY_VVP := $(COSIM_DIR)/carry_cosim.vvp
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CLOCK_CELL_MODELS := $(COSIM_DIR)/clock_cells.v
CAL_RTL := rtl/segcal_cal.sv $(CLOCK_CELL_MODELS) $(KIT_VERILOG)/sg13g2_udp.v
CAL_FLAGS := -g2012 -Wall
LOGIC_DIR := build/logic
LOGIC_PARAMS ?= model/params/tt.json $(sort $(filter-out model/params/tt.json,$(wildcard model/params/*.json)))

.PHONY: cosim logic reset-test cosim-smoke search-test icarus-tools

# Every compile of the logic holds the kit's models of its clock gate and delay cells
cosim logic reset-test model-cosim: $(CLOCK_CELL_MODELS)

# Stop early when Icarus is missing
icarus-tools:
	@command -v $(IVERILOG) >/dev/null 2>&1 || { echo "error: $(IVERILOG) not found; Icarus Verilog is needed for the calibration logic" >&2; exit 1; }
	@command -v $(VVP) >/dev/null 2>&1 || { echo "error: $(VVP) not found; Icarus Verilog is needed for the calibration logic" >&2; exit 1; }

# Cut the models of the clock gate and the delay cells out of the kit's cell library
# Icarus prints a line for each ifnone path of the other cells, which neither of these has.
$(CLOCK_CELL_MODELS): $(wildcard $(KIT_VERILOG)/sg13g2_stdcell.v) mk/cosim.mk
	@test -f "$(KIT_VERILOG)/sg13g2_stdcell.v" -a -f "$(KIT_VERILOG)/sg13g2_udp.v" || { echo "error: no sg13g2_stdcell Verilog models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(COSIM_DIR)
	@awk '/^\/\/ type: (lgcp|dlygate4sd2|dlygate4sd3) / { keep = 1 } keep { print } keep && /^`endcelldefine/ { keep = 0 }' $< > $@
	@grep -q '^module sg13g2_lgcp_1 ' $@ || { rm -f $@; echo "error: no sg13g2_lgcp_1 in $<" >&2; exit 1; }
	@grep -q '^module sg13g2_dlygate4sd3_1 ' $@ || { rm -f $@; echo "error: no sg13g2_dlygate4sd3_1 in $<" >&2; exit 1; }
	@grep -q '^module sg13g2_dlygate4sd2_1 ' $@ || { rm -f $@; echo "error: no sg13g2_dlygate4sd2_1 in $<" >&2; exit 1; }

# Compile the wrapper for d_cosim (simulation="ivlng")
cosim: icarus-tools
	@mkdir -p $(COSIM_DIR)
	@echo "compiling $(COSIM_VVP)"
	$(IVERILOG) $(CAL_FLAGS) -s segcal_cal_cosim -o $(COSIM_VVP) $(CAL_RTL) rtl/segcal_cal_cosim.sv
	@echo "compiling $(TRIM_VVP) and $(SEARCH_VVP)"
	$(IVERILOG) $(CAL_FLAGS) -s trim_cosim -o $(TRIM_VVP) $(CAL_RTL) rtl/segcal_cal_cosim.sv benches/trip_search.sv benches/trim_cosim.sv
	$(IVERILOG) $(CAL_FLAGS) -s search_cosim -o $(SEARCH_VVP) benches/trip_search.sv benches/search_cosim.sv
	@echo "compiling $(CARRY_VVP)"
	$(IVERILOG) $(CAL_FLAGS) -s carry_cosim -o $(CARRY_VVP) benches/carry_cosim.sv

# Compile and run one Icarus bench
define run-cal-bench
	@mkdir -p $(COSIM_DIR)
	@echo "running tb/$(1).sv"
	$(IVERILOG) $(CAL_FLAGS) -I $(LOGIC_DIR) -s $(1) -o $(COSIM_DIR)/$(1).vvp $(CAL_RTL) tb/$(1).sv
	$(VVP) -n $(COSIM_DIR)/$(1).vvp
endef

# Write the chain model from the model's parameters, then run the self-checking bench and the reset test
logic: icarus-tools
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/chain.svh
	$(PYTHON) -m scripts.logic_chain $(LOGIC_PARAMS) --out $(LOGIC_DIR)/chain.svh
	$(call run-cal-bench,segcal_cal_tb)
	$(call run-cal-bench,segcal_cal_reset_tb)

reset-test: icarus-tools
	$(call run-cal-bench,segcal_cal_reset_tb)

# Run the bench trip search against a stand-in chain with known trips
search-test: icarus-tools
	@mkdir -p $(COSIM_DIR)
	@echo "running tb/trip_search_tb.sv"
	$(IVERILOG) $(CAL_FLAGS) -s trip_search_tb -o $(COSIM_DIR)/trip_search_tb.vvp benches/trip_search.sv tb/trip_search_tb.sv
	$(VVP) -n $(COSIM_DIR)/trip_search_tb.vvp

# Run the d_cosim smoke deck in plain ngspice
# The deck and its fragments are copied with $ROOT filled in, as signoff does.
# sim_args gets a relative path, because ngspice lowers the case of that
# string and Icarus would then miss a file under a mixed-case root.
cosim-smoke: cosim
	@mkdir -p $(COSIM_DIR)/smoke
	@printf 'set num_threads=1\n' > $(COSIM_DIR)/smoke/.spiceinit
	sed -e 's|"$$ROOT/$(COSIM_DIR)/\([a-z_]*\.vvp\)"|"../\1"|' -e 's|$$ROOT|$(CURDIR)|g' benches/bridges.inc > $(COSIM_DIR)/smoke/bridges.inc
	sed 's|$$ROOT/benches/||' tests/cases/cosim_smoke.sp > $(COSIM_DIR)/smoke/cosim_smoke.sp
	cp benches/cal_cosim.inc benches/cal_bridges.inc $(COSIM_DIR)/smoke/
	cd $(COSIM_DIR)/smoke && SPICE_USERINIT_DIR=$(CURDIR)/$(COSIM_DIR)/smoke $(NGSPICE) -b cosim_smoke.sp
