# Latch layout, extraction and picture

MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
LATCH_GDS := $(LAYOUT_DIR)/segcal_latch.gds
LATCH_PNG := doc/plots/segcal_latch_layout.png

.PHONY: layout pex layout-png

# Draw the latch from the kit's generators in Magic batch mode
layout: $(LATCH_GDS)

$(LATCH_GDS): layout/segcal_latch.tcl
	@test -f "$(MAGICRC)" || { echo "error: no Magic set-up for ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "error: $(MAGIC) not found; Magic 8.3 is needed for the layout" >&2; exit 1; }
	@mkdir -p $(LAYOUT_DIR)
	@echo "drawing $@"
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/segcal_latch.tcl > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log >&2; exit 1; }
	@grep -q "^wrote " $(LAYOUT_DIR)/magic.log || { tail -20 $(LAYOUT_DIR)/magic.log >&2; echo "error: Magic wrote no GDS" >&2; exit 1; }
	@grep "^segcal_latch:" $(LAYOUT_DIR)/magic.log

# Extract the drawn latch through the sign-off command
pex: layout
	$(SIGNOFF) extract signoff/latch.toml segcal_latch
	@test -s build/extracted/segcal_latch.spice || { echo "error: no build/extracted/segcal_latch.spice" >&2; exit 1; }

# Render the picture of the layout in KLayout
layout-png: layout
	@mkdir -p $(dir $(LATCH_PNG))
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd gds=$(LATCH_GDS) -rd png=$(LATCH_PNG) -r layout/render_png.py
