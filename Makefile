# lewcell constant-current NiMH charger (SKY130, g5v0d10v5)
#   make setup      install what the project uses (Debian packages, pytest); the kit, ngspice,
#                   Yosys, Icarus and signoff come with the machine and are checked here
#   make            the main job: the whole charger, sequencer included, in test mode at the typical
#                   corner (schematic), printing the charge current at the end of each dwell
#   make test       build from source, run the project's tests, then `signoff run` on every
#                   configuration in signoff/, and print signoff/pending
#   make seq        synthesise the sequencer and write its SPICE netlist (build/seq/)
#   make sim BENCH=loop CORNER=tt   one bench at one corner, while designing
#   make plots      the datasheet plots (docs/img/) from the last `signoff run`
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= fullscale
CORNER ?= tt

.PHONY: all setup main test pytest signoff sim plots clean
all: main

include mk/seq.mk

setup:
	apt-get update -qq
	apt-get install -y -qq make python3 python3-pip >/dev/null
	$(PYTHON) -m pip install -q pytest matplotlib
	@missing=0; for t in ngspice yosys iverilog $(SIGNOFF); do \
	  if command -v $$t >/dev/null 2>&1; then echo "found $$t"; else echo "MISSING: $$t"; missing=1; fi; done; \
	  test -d $(PDK_ROOT)/sky130A || { echo "MISSING: the sky130A kit under $(PDK_ROOT)"; missing=1; }; \
	  test $$missing = 0 || { echo "a tool the project needs is missing"; exit 1; }

main: build/seq/test_seq.spice
	$(SIGNOFF) sim signoff/charger.toml system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/seq/test_seq.spice
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: build/seq/test_seq.spice pytest signoff
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending

sim: build/seq/test_seq.spice
	$(SIGNOFF) sim signoff/charger.toml $(BENCH) --corner $(CORNER)

plots:
	$(PYTHON) tools/plot_results.py

clean:
	rm -rf build
