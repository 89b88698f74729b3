# lewcell constant-current NiMH charger (SKY130, g5v0d10v5)
#   make            the main job: the whole charger, sequencer included, in test mode at the typical
#                   corner (schematic), printing the charge current at the end of each dwell
#   make test       build from source, run the project's tests, then `signoff run` on every
#                   configuration in signoff/, and print signoff/pending
#   make seq        synthesise the sequencer and write its SPICE netlist (build/seq/)
#   make sim BENCH=loop CORNER=tt   one bench at one corner, while designing
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= fullscale
CORNER ?= tt

.PHONY: all main test pytest signoff sim clean
all: main

include mk/seq.mk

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

clean:
	rm -rf build
