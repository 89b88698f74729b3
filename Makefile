# lewcell constant-current NiMH charger (SKY130, g5v0d10v5)
#   make setup      install what the project uses (Debian packages, pytest); the kit, ngspice, Magic,
#                   Netgen, KLayout, Yosys, Icarus, OpenROAD with its flow and signoff come with the
#                   machine and are checked here
#   make            the main job: the 16-code table at the typical corner, then the whole charger,
#                   sequencer included, in test mode at the typical corner
#   make crossings  each block's shortest bench once at the crossings of the ranges (not in CI)
#   make test       build from source, run the project's tests, then `signoff run` on every
#                   configuration in signoff/, and print signoff/pending
#   make seq        synthesise the sequencer and write its SPICE netlist (build/seq/)
#   make sim BENCH=loop CORNER=tt   one bench at one corner, while designing
#                   (CONFIG=benches/blocks.toml for the block benches on their schematics)
#   make layout     draw the core, extract it and regroup the pass fingers (build/extracted/)
#   make plots      the datasheet curves (doc/img/): the plot benches at tt on the extracted core,
#                   then tools/plot_results.py (with the test-mode run of `make`, where it exists)
#   make flow       the sequencer through the stock OpenROAD flow (build/flow, about a minute)
#   make model      the model's parameters from block simulations at tt, then the 30 F charge
#                   (about an hour of charge, a minute to run) drawn into doc/img/model_charge.png
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/charger.toml
BENCH ?= fullscale
CROSSINGS := fs_cold_3v0 ff_hot_3v0 ss_hot_3v0 ff_cold_3v6 ff_res_high ss_res_low
CROSSING_BENCHES := blk_ls_up blk_guard blk_idac blk_ota blk_pass blk_rnet fullscale replica enable loop
CORNER ?= tt
# cores for `make signoff`, from the machine
NPROC ?= $(shell nproc)
PLOT_BENCHES := plot_codes plot_vcell plot_linereg plot_enable plot_loop plot_replica
SYSTEM_DAT := build/main/system/spec/system/tt/system.dat

.PHONY: all setup main test pytest signoff sim plots crossings clean model attempts
all: main

include mk/seq.mk
include mk/layout.mk
include mk/flow.mk

setup:
	apt-get update -qq
	apt-get install -y -qq make python3 python3-pip time >/dev/null
	$(PYTHON) -m pip install -q pytest matplotlib
	@missing=0; for t in ngspice yosys iverilog vvp openroad magic netgen klayout $(SIGNOFF); do \
	  if command -v $$t >/dev/null 2>&1; then echo "found $$t"; else echo "MISSING: $$t"; missing=1; fi; done; \
	  test -d $(PDK_ROOT)/sky130A || { echo "MISSING: the sky130A kit under $(PDK_ROOT)"; missing=1; }; \
	  test -f $${FLOW_HOME:-/opt/orfs/flow}/Makefile || { echo "MISSING: the OpenROAD flow (FLOW_HOME)"; missing=1; }; \
	  test $$missing = 0 || { echo "a tool the project needs is missing"; exit 1; }

main: build/seq/test_seq.spice $(CORE_GROUPED)
	@mkdir -p build/main
	@echo "== 1/2 charge current at every code, tt, nominal: 2 runs (cell at 0 and 1.2 V), about a minute"
	@$(SIGNOFF) sim signoff/charger.toml inl --corner tt --samples 0 --at vbat=0,1.2 --out build/main/codes \
	  > build/main/codes.log 2>&1; grep -q '^row ' build/main/codes.log || $(call main_failed,build/main/codes.log)
	@$(PYTHON) tools/code_table.py build/main/codes/spec/inl/tt_vbat_0.0/run.log build/main/codes/spec/inl/tt_vbat_1.2/run.log
	@echo "== 2/2 the whole charger in test mode at tt, codes 0-3: 1 run, about 10 minutes"
	@start=$$(date +%s); $(SIGNOFF) sim signoff/charger.toml system --corner tt --out build/main/system \
	  > build/main/system.log 2>&1; grep -q '^row ' build/main/system.log || $(call main_failed,build/main/system.log); \
	  grep -v '^row ' build/main/system.log; echo "== the test-mode run took $$(( $$(date +%s) - start )) s"
	@grep -h '^row ' build/main/codes.log build/main/system.log
	@if grep -h '^row ' build/main/codes.log build/main/system.log | grep -qv ', met '; then \
	  echo "== make: a row above is outside its limits (tt, nominal)"; exit 1; fi
	@echo "== make: every row above is within its limits at tt, nominal (the sign-off is make test)"

# A step that printed no row failed: the tail of its log, then stop. A missed row is judged at the
# end, so that the table and the test-mode figures still print.
main_failed = { tail -n 30 $(1); echo "== make: this step failed; its log is $(1)"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side; each log is printed whole when its run ends, and any run
# that fails fails the target. charger.toml asks for every core, charger_own.toml for three in
# eight (at least one) and core.toml for one: the smaller two end first, and charger.toml's
# whole-circuit runs come last.
signoff: build/seq/test_seq.spice $(CORE_GROUPED)
	@mkdir -p build/ci
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  case $$n in charger) j=$(NPROC) ;; charger_own) j=$$(( $(NPROC) * 3 / 8 > 1 ? $(NPROC) * 3 / 8 : 1 )) ;; *) j=1 ;; esac; \
	  echo "== signoff run $$c on $$j cores (log build/ci/$$n.log)"; \
	  ( /usr/bin/time -f "%e %U %S" -o build/ci/$$n.time $(SIGNOFF) run $$c -j $$j > build/ci/$$n.log 2>&1; \
	    echo $$? > build/ci/$$n.rc ) & \
	  done; wait; status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/ci/$$n.log; \
	  test "$$(cat build/ci/$$n.rc)" = 0 || status=1; done; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  awk -v c=$$c 'NF == 3 { printf "== %s: %.0f s wall, %.1f CPU-minutes (user and system time of its runs)\n", c, $$1, ($$2 + $$3) / 60 }' build/ci/$$n.time; \
	  done; exit $$status

test: build/seq/test_seq.spice $(CORE_GROUPED) pytest signoff
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending

sim: build/seq/test_seq.spice $(CORE_GROUPED)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: build/seq/test_seq.spice $(CORE_WIRING)
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do echo "== crossing $$c"; \
	  $(SIGNOFF) sim benches/blocks.toml $(CROSSING_BENCHES) --corner $$c --samples 0 \
	    --out build/crossings/$$c 2>&1 | tee build/crossings/$$c.log | grep -v "^row "; done

model: $(CORE_GROUPED)
	$(SIGNOFF) sim signoff/charger.toml model --corner tt --out build/model
	$(PYTHON) tools/plot_charge.py build/model/spec/model/tt/charge.dat doc/img/model_charge.png

plots: $(CORE_GROUPED)
	$(SIGNOFF) sim benches/plots.toml $(PLOT_BENCHES) --corner tt -j 2 --out build/plots
	$(PYTHON) tools/plot_results.py build/plots/spec $(if $(wildcard $(SYSTEM_DAT)),--system $(SYSTEM_DAT))

clean:
	rm -rf build

# Design attempts at an unmet own row, each a patch applied to a copy; the records are what the
# row's out_of_reach names.
RAMP_ATTEMPTS := well_switch_32x slow_enable_edge both
attempts:
	@for a in $(RAMP_ATTEMPTS); do sh tools/attempt.sh signoff/attempts/ramp_discharge/$$a.patch \
	  signoff/attempts/ramp_discharge/$$a.txt signoff/charger_own.toml power_ramp --corner tt \
	  --schematic --samples 0 --at vbat=1.2 || exit 1; done

# Every wiring resistance doubled: the metal resistors of the extracted core (tools/wiring_estimate.py
# scale) and the 10 mA path's estimate (wiring_scale = 2). Full scale (cell at 0.6 V) and the
# replica (codes 0 and 15) at tt and ss_cold, nominal, as drawn and doubled; prints the moves and
# fails if full scale moves by 0.2 % or the replica error by 0.5 point.
WIRING_RUNS := build/wiring-doubled
.PHONY: wiring-doubled
wiring-doubled: build/seq/test_seq.spice $(CORE_GROUPED)
	@mkdir -p $(WIRING_RUNS)
	$(PYTHON) tools/wiring_estimate.py scale $(CORE_GROUPED) 2 -o $(WIRING_RUNS)/core_grouped.spice
	@for case in drawn doubled; do \
	  if [ $$case = doubled ]; then more="-D grouped=$(WIRING_RUNS)/core_grouped.spice --at wiring_scale=2"; else more=""; fi; \
	  echo "== wiring $$case"; rm -rf $(WIRING_RUNS)/$$case; \
	  $(SIGNOFF) sim signoff/charger.toml fullscale --corner tt,ss_cold --samples 0 --at vbat=0.6 -j 2 $$more \
	    --out $(WIRING_RUNS)/$$case/fullscale > $(WIRING_RUNS)/$$case-fullscale.log 2>&1 || exit 1; \
	  $(SIGNOFF) sim signoff/charger.toml replica --corner tt,ss_cold --samples 0 --at code=0,15 -j 2 $$more \
	    --out $(WIRING_RUNS)/$$case/replica > $(WIRING_RUNS)/$$case-replica.log 2>&1 || exit 1; \
	  done
	$(PYTHON) tools/wiring_estimate.py moves $(WIRING_RUNS)/drawn $(WIRING_RUNS)/doubled
