# ------------------------------------------------------------------------------
#  col_config.mk    OpenROAD flow settings for the column sequencer
# ------------------------------------------------------------------------------

COL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
COL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = loirx_col_seq
export DESIGN_NICKNAME    = loirx_col_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(COL_FLOW_DIR)/../rtl/loirx_col_seq.sv
export SDC_FILE           = $(COL_FLOW_DIR)/loirx_col_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(COL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(COL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
