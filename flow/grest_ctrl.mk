# ORFS configuration of grest_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = grest_ctrl
export DESIGN_NICKNAME = grest_ctrl
export PLATFORM        = sky130hd

# run_flow.sh copies the RTL into the work folder, where Yosys runs: the source paths that it
# records, and with them the netlist, are then the same in every run folder
export VERILOG_FILES      = $(WORK_HOME)/src/grest_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/grest_ctrl.sdc

# Repair and time at both library corners, not only the typical one that synthesis maps to.
# These are the kit's slow and fast corners as signoff names them for sky130hd.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 200 cells, 41% of this core: a 100 um square die holds three power stripes of met4 and met5.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# Repair hold with some margin, so that the extracted parasitics after routing keep it positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
