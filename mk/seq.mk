# Test sequencer: RTL -> Yosys (sky130_fd_sc_hd) -> SPICE subcircuit of kit cells.
# Included by the main Makefile, or run alone from the project's root:
#     make -f mk/seq.mk build/seq/test_seq.spice
# The netlists under build/seq/ are build products, never committed.

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys

SEQ_DIR      := build/seq
SEQ_RTL      := rtl/test_seq.sv
SEQ_SYNTH    := rtl/synth.tcl
SEQ_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# Port order of the subcircuit, as the top cell instances it
SEQ_PORTS    := CLK RST_N TM EN_IN CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE0 CODE1 CODE2 CODE3 EN RSEL DONE

.PHONY: seq
seq: $(SEQ_DIR)/test_seq.spice

# abc hangs where TERM is unset or TMPDIR is long
$(SEQ_DIR)/test_seq.json: $(SEQ_RTL) $(SEQ_SYNTH)
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp TERM=$${TERM:-dumb} SEQ_RTL=$(SEQ_RTL) SEQ_LIB=$(SEQ_LIB) \
	  SEQ_JSON=$@.tmp SEQ_VLOG=$(SEQ_DIR)/test_seq.v \
	  $(YOSYS) -q -l $(SEQ_DIR)/yosys.log -c $(SEQ_SYNTH)
	mv $@.tmp $@

$(SEQ_DIR)/test_seq.spice: $(SEQ_DIR)/test_seq.json tools/seq_spice.py
	$(PYTHON) tools/seq_spice.py --json $< --kit $(SEQ_KIT) --top test_seq --subckt seq \
	  --ports "$(SEQ_PORTS)" -o $@.tmp
	mv $@.tmp $@
