# Segcal

SIGNOFF ?= signoff
NGSPICE ?= ngspice
PYTHON ?= python3
CONFIG := signoff/segcal.toml
BENCHES := gain loop noise channel trim latency power linearity latch dac range
JOBS ?= $(shell nproc)

include mk/cosim.mk

.PHONY: all tools typ corners signoff test pending mc layout pex scurve datasheet clean

all: cosim

# Stop early when a tool or the kit is missing
tools: icarus-tools
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: no ihp-sg13g2 models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@command -v $(NGSPICE) >/dev/null 2>&1 || { echo "error: $(NGSPICE) not found; ngspice 45 with XSPICE is needed" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null 2>&1 || { echo "error: $(SIGNOFF) not found; the sign-off command must be installed" >&2; exit 1; }

# Run the whole channel and every bench at the typical corner
typ: tools cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS)

# Run every bench at slow, typical and fast
corners: tools cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt,ss,ff -j $(JOBS)

# Sign off, whole
signoff: tools cosim
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Run the project's own tests
test: tools cosim
	$(PYTHON) -m pytest -v tests

# Print what is not met or not built yet
pending:
	@cat signoff/pending

# Targets of later work
mc layout pex scurve datasheet:
	@echo "error: make $@ is not built yet; it is listed in signoff/pending" >&2; exit 2

clean:
	rm -rf build
