# Test sequencer in the stock ORFS flow (sky130hd)
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))
SEQ_LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = test_seq
export DESIGN_NICKNAME = test_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_seq.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# timing at the slow and fast corners at once; synthesis keeps the platform's typical view
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# The flow platform's copy of this delay buffer has two poly-contact overlap errors (licon.8a in
# Magic's full DRC) that the kit's own copy of the cell does not; hold fixing uses other buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# per-corner worst slacks for tools/flow_report.py
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
