# Crossings of corners

CROSSINGS_CONFIG := mk/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_ALL := ss_cold,ff_hot_low,ss_bcs,ff_wcs
CROSSINGS_COLD := ss_cold,ss_bcs
CROSSINGS_JOBS ?= 2
CROSSINGS_GAIN_AT := --at cdet=100f,300f
CROSSINGS_LOOP_AT := --at cdet=100f,200f,300f

.PHONY: crossings

# Run one bench at some crossings and keep what it prints
# Arguments: run name, bench, crossings, --at options.
define run-crossing
	@echo "running $(2) at $(3) $(4)"
	@bash -o pipefail -c '$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(2) --corner $(3) --samples 0 $(4) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/$(1) | tee $(CROSSINGS_DIR)/$(1).log'
endef

# Run the shortest bench of each block at the four crossings, then print the table
# The cold crossings run the noise bench at 85 C as well, because its row is held there.
crossings: tools
	@mkdir -p $(CROSSINGS_DIR)
	@echo "sources: $$(git describe --always --dirty 2>/dev/null || echo 'no git')"
	@git status --short benches cells 2>/dev/null || true
	$(call run-crossing,gain,gain,$(CROSSINGS_ALL),$(CROSSINGS_GAIN_AT))
	$(call run-crossing,loop,loop,$(CROSSINGS_ALL),$(CROSSINGS_LOOP_AT))
	$(call run-crossing,noise,noise,$(CROSSINGS_ALL),--at cdet=300f)
	$(call run-crossing,noise_85,noise,$(CROSSINGS_COLD),--at temp=85 --at cdet=300f)
	$(call run-crossing,dac,dac,$(CROSSINGS_ALL))
	$(call run-crossing,latch,latch,$(CROSSINGS_ALL))
	$(PYTHON) -m scripts.crossings $(foreach run,gain loop noise noise_85 dac latch,$(CROSSINGS_DIR)/$(run).log)
