# Segcal

SIGNOFF ?= signoff
NGSPICE ?= ngspice
PYTHON ?= python3
KLAYOUT ?= klayout
OPENROAD ?= openroad
CONFIG := signoff/segcal.toml
BENCHES = $(shell $(PYTHON) -m scripts.results benches $(CONFIG))
TYP_DIR := build/typ
JOBS ?= $(shell nproc)
CORNER ?= ss
VDD ?= 1.08
TEMP ?= 0,85
SEEDS ?= 40
MC_DIR := build/mc

# Check the settings of make mc before any rule runs, so that a bad one leaves earlier results alone
ifneq ($(filter mc,$(MAKECMDGOALS)),)
  ifeq ($(filter $(CORNER),tt ss ff),)
    $(error CORNER=$(CORNER) is not one of tt ss ff)
  endif
  ifeq ($(shell echo '$(SEEDS)' | grep -Ex '[1-9][0-9]{0,3}'),)
    $(error SEEDS=$(SEEDS) is not a whole number from 1 to 9999)
  endif
  ifeq ($(shell echo '$(JOBS)' | grep -Ex '[1-9][0-9]{0,2}'),)
    $(error JOBS=$(JOBS) is not a whole number from 1 to 999)
  endif
  ifeq ($(shell $(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(not 1.08 <= v <= 1.32)' '$(VDD)' 2>/dev/null && echo ok),)
    $(error VDD=$(VDD) is not a supply from 1.08 to 1.32 V)
  endif
  ifeq ($(shell $(PYTHON) -c 'import sys; t = [float(x) for x in sys.argv[1].split(",")]; sys.exit(not t or not all(0 <= x <= 85 for x in t))' '$(TEMP)' 2>/dev/null && echo ok),)
    $(error TEMP=$(TEMP) is not a list of temperatures from 0 to 85 C, such as 0,85)
  endif
endif

# Check the settings of make typ in the same way
# make typ runs every bench at tt without mismatch, so it refuses any other setting of a run
# rather than ignore it.
TYP_TAKES := JOBS SIGNOFF NGSPICE PYTHON KLAYOUT IVERILOG VVP MAGIC PDK_ROOT
ifneq ($(filter typ,$(MAKECMDGOALS)),)
  TYP_REFUSED := $(filter-out $(TYP_TAKES),$(foreach name,$(.VARIABLES),$(if $(filter command line,$(origin $(name))),$(name))))
  ifneq ($(TYP_REFUSED),)
    $(error make typ does not take $(TYP_REFUSED); it runs every bench at tt without mismatch and takes only JOBS)
  endif
  ifeq ($(shell echo '$(JOBS)' | grep -Ex '[1-9][0-9]{0,2}'),)
    $(error JOBS=$(JOBS) is not a whole number from 1 to 999)
  endif
  BENCHES := $(BENCHES)
  ifeq ($(BENCHES),)
    $(error no bench found in $(CONFIG))
  endif
endif

# Split JOBS into benches at a time and runs of each
TYP_RUN_JOBS = $(if $(filter 1,$(JOBS)),1,2)
TYP_AT_ONCE = $(if $(filter 1,$(JOBS)),1,$(shell echo $$(( $(JOBS) / 2 ))))

# The included files hold rules of their own, so name the default goal here
.DEFAULT_GOAL := all

include mk/cosim.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

.PHONY: all tools typ corners signoff test pending mc datasheet clean

all: cosim layout model-cosim

# Stop early when a tool or the kit is missing
tools: icarus-tools
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: no ihp-sg13g2 models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@command -v $(NGSPICE) >/dev/null 2>&1 || { echo "error: $(NGSPICE) not found; ngspice 45 with XSPICE is needed" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null 2>&1 || { echo "error: $(SIGNOFF) not found; the sign-off command must be installed" >&2; exit 1; }
	@command -v $(KLAYOUT) >/dev/null 2>&1 || { echo "error: $(KLAYOUT) not found; KLayout is needed for the layout's picture and for sign-off's DRC" >&2; exit 1; }
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "error: $(MAGIC) not found; Magic 8.3 is needed for the latch's layout" >&2; exit 1; }
	@command -v $(OPENROAD) >/dev/null 2>&1 || { echo "error: $(OPENROAD) not found; OpenROAD is needed for the calibration logic's flow" >&2; exit 1; }
	@test -n "$(FLOW_HOME)" || { echo "error: FLOW_HOME is not set; it must point at the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: no OpenROAD-flow-scripts Makefile under FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@$(PYTHON) -c 'import numpy, scipy, matplotlib, pytest' 2>/dev/null || { echo "error: $(PYTHON) lacks numpy, scipy, matplotlib or pytest; install requirements.txt with pip" >&2; exit 1; }

# Run every bench of the configuration at the typical corner, without mismatch
# The runs write into a folder of their own, which replaces the last results once the table is
# written. A bench that misses a row does not stop the others, and the table gives the verdict.
typ: tools all
	@rm -rf $(TYP_DIR).new
	@mkdir -p $(TYP_DIR).new
	@echo "running $(BENCHES) at tt without mismatch, $(TYP_AT_ONCE) benches at a time with $(TYP_RUN_JOBS) runs each, in $(TYP_DIR).new"
	@$(MAKE) --no-print-directory -j $(TYP_AT_ONCE) $(addprefix typ-,$(BENCHES))
	@status=0; $(PYTHON) -m scripts.typ_table --config $(CONFIG) $(TYP_DIR).new $(BENCHES) || status=$$?; \
	  rm -rf $(TYP_DIR) && mv $(TYP_DIR).new $(TYP_DIR) && echo "results in $(TYP_DIR)"; exit $$status

typ-%:
	@echo "running $* at tt"
	-@bash -o pipefail -c '$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 -j $(TYP_RUN_JOBS) --out $(TYP_DIR).new/$* 2>&1 | tee $(TYP_DIR).new/$*.log'

# Run every bench at slow, typical and fast, the latency bench with its fixed phases too
corners: tools all
	@echo "running $(BENCHES) at tt, ss and ff without mismatch, in build/corners"
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt,ss,ff --samples 0 --at phases=1 -j $(JOBS) --out build/corners

# Offset of each seed before and after trim, with the trim range at the same corner
# The run writes into a folder of its own, which replaces the last results only once it has ended.
# A seed that misses the offset row does not stop it; the table reads every run and fails on one with no figure.
mc: tools all
	@rm -rf $(MC_DIR).new
	@mkdir -p $(MC_DIR).new
	@printf 'CORNER=%s\nVDD=%s\nTEMP=%s\nSEEDS=%s\n' '$(CORNER)' '$(VDD)' '$(TEMP)' '$(SEEDS)' > $(MC_DIR).new/settings
	@echo "running the trim bench for $(SEEDS) seeds at $(CORNER), $(VDD) V, $(TEMP) C, in $(MC_DIR).new"
	-$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at untrimmed=1 --samples $(SEEDS) -j $(JOBS) --out $(MC_DIR).new/trim
	@echo "running the range bench at $(CORNER), $(VDD) V, $(TEMP) C"
	-$(SIGNOFF) sim $(CONFIG) range --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0 -j $(JOBS) --out $(MC_DIR).new/range
	$(PYTHON) -m scripts.mc_table $(MC_DIR).new
	@rm -rf $(MC_DIR) && mv $(MC_DIR).new $(MC_DIR)
	@echo "results in $(MC_DIR)"

# Sign off, whole
signoff: tools all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/latch.toml -j $(JOBS)

# Run the project's own tests
test: tools all
	$(PYTHON) -m pytest -v tests

# Print what is not met or not built yet
pending:
	@cat signoff/pending

# Build the datasheet and its plots from the last sign-off run and make mc
# It reruns the typical channel run to draw its waveforms, and sweeps the pad
# capacitance with the gain and noise benches.
datasheet: tools all layout-png
	$(PYTHON) -m scripts.datasheet --jobs $(JOBS)

clean:
	rm -rf build
