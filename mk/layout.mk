# Core layout (A8): klayout.db script -> GDS -> Magic extraction -> pass fingers regrouped, and the
# drawn wiring's resistance estimated from the shapes (build/extracted/wiring.spice).
# Included by the main Makefile, or run alone from the project's root:
#     make -f mk/layout.mk layout
# build/gds and build/extracted are build products, never committed; doc/img/core_layout.png is.

PYTHON        ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT       ?= klayout
SIGNOFF       ?= signoff

CORE_GDS       := build/gds/core.gds
CORE_EXTRACTED := build/extracted/core.spice
CORE_GROUPED   := build/extracted/core_grouped.spice
CORE_GEOMETRY  := build/gds/core_wiring.json
CORE_WIRING    := build/extracted/wiring.spice
CORE_CELLS     := cells/core.spice cells/ota.spice cells/rnet.spice cells/pass.spice

.PHONY: layout layout-png
layout: $(CORE_GROUPED) $(CORE_WIRING)
	@sed -n 's/^\* report: //p' $(CORE_WIRING)

# layout/core.py writes the wiring's geometry ($(CORE_GEOMETRY)) beside the GDS
$(CORE_GDS): layout/core.py
	$(LAYOUT_PYTHON) layout/core.py -o $@

$(CORE_GEOMETRY): $(CORE_GDS)
	test -f $@ || $(LAYOUT_PYTHON) layout/core.py -o $<

$(CORE_WIRING): $(CORE_GEOMETRY) tools/wiring_estimate.py
	@mkdir -p $(dir $@)
	$(PYTHON) tools/wiring_estimate.py estimate $< -o $@.tmp
	mv $@.tmp $@

# Magic's netlist, one device a finger (the regrouped one is not read here: grouped is emptied)
$(CORE_EXTRACTED): $(CORE_GDS) $(CORE_CELLS) signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml core -D grouped= --out build/signoff/core-extract

# every user of the extracted core also includes the wiring
$(CORE_GROUPED): $(CORE_EXTRACTED) tools/regroup_fingers.py $(CORE_WIRING)
	$(PYTHON) tools/regroup_fingers.py $< -o $@.tmp --max-nf 100
	mv $@.tmp $@

layout-png: doc/img/core_layout.png

doc/img/core_layout.png: $(CORE_GDS) tools/layout_png.py
	@mkdir -p doc/img
	$(KLAYOUT) -zz -r tools/layout_png.py -rd gds=$(CORE_GDS) -rd png=$@
