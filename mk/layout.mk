# ----------------------------------------------------------------------------
# layout.mk   Drawn DDTA, its own rule check and picture
# ----------------------------------------------------------------------------

KLAYOUT       ?= klayout
PYTHON        ?= $(or $(PYTHON_EXE),python3)
LAYOUT_BUILD  := $(BUILD)/layout
LAYOUT_GDS    := $(LAYOUT_BUILD)/ddta.gds
LAYOUT_KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz

.PHONY: layout layout-check layout-picture

layout: $(LAYOUT_GDS)

test: layout-check

$(LAYOUT_GDS): layout/ddta_layout.py cells/ddta.spice
	@mkdir -p $(@D)
	$(LAYOUT_KLAYOUT) -rd netlist=cells/ddta.spice -rd output=$@ -r layout/ddta_layout.py

# ----------------------------------------------------------------------------
# Own rule check
# ----------------------------------------------------------------------------

layout-check: $(LAYOUT_GDS)
	$(PYTHON) layout/layout_rules.py $<

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

layout-picture: layout/ddta_layout.py cells/ddta.spice
	@mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_KLAYOUT) -rd netlist=cells/ddta.spice -rd output=$(LAYOUT_GDS) \
	    -rd image=doc/ddta_layout.png -r layout/ddta_layout.py
