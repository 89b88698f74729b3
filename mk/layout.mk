# Core layout (A8): klayout.db script -> GDS -> Magic extraction -> pass fingers regrouped.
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
CORE_CELLS     := cells/core.spice cells/ota.spice cells/rnet.spice cells/pass.spice

.PHONY: layout layout-png
layout: $(CORE_GROUPED)

$(CORE_GDS): layout/core.py
	$(LAYOUT_PYTHON) layout/core.py -o $@

# Magic's netlist, one device a finger (the regrouped one is not read here: grouped is emptied)
$(CORE_EXTRACTED): $(CORE_GDS) $(CORE_CELLS) signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml core -D grouped= --out build/signoff/core-extract

$(CORE_GROUPED): $(CORE_EXTRACTED) tools/regroup_fingers.py
	$(PYTHON) tools/regroup_fingers.py $< -o $@.tmp --max-nf 100
	mv $@.tmp $@

layout-png: doc/img/core_layout.png

doc/img/core_layout.png: $(CORE_GDS) tools/layout_png.py
	@mkdir -p doc/img
	$(KLAYOUT) -zz -r tools/layout_png.py -rd gds=$(CORE_GDS) -rd png=$@
