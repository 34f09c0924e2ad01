# ORFS configuration of grest_array on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = grest_array
export DESIGN_NICKNAME = grest_array
export PLATFORM        = sky130hd

# RTL copied into the work folder by run_flow.sh
export VERILOG_FILES      = $(WORK_HOME)/src/grest_ctrl.sv $(WORK_HOME)/src/grest_sequencer.sv \
                            $(WORK_HOME)/src/grest_array.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/grest_array.sdc

# Slow and fast corners, as for grest_ctrl
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis gives about 18,400 cells and 184,000 um2, 35% of this core. We keep one free site on
# each side of every cell, because pin access between abutting cells took 10 minutes in place of 2.
export DIE_AREA  = 0 0 740 740
export CORE_AREA = 10 10 730 730
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# At 10 MHz timing-driven placement finds nothing to improve and only adds run time.
export GPL_TIMING_DRIVEN = 0

export FASTROUTE_TCL = $(FLOW_DIR)/grest_array_fastroute.tcl

# run_flow.sh reads its figures from its own report, so the flow's metric reports are skipped.
export SKIP_REPORT_METRICS = 1

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
