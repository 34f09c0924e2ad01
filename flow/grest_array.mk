# ORFS configuration of grest_array on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = grest_array
export DESIGN_NICKNAME = grest_array
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(WORK_HOME)/src/grest_ctrl.sv $(WORK_HOME)/src/grest_sequencer.sv \
                            $(WORK_HOME)/src/grest_array.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/grest_array.sdc

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA  = 0 0 740 740
export CORE_AREA = 10 10 730 730
export PLACE_DENSITY = 0.55
export GPL_TIMING_DRIVEN = 0
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export FASTROUTE_TCL = $(FLOW_DIR)/grest_array_fastroute.tcl
export SKIP_REPORT_METRICS = 1

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
