# ------------------------------------------------------------------------------
#  config.mk    OpenROAD flow settings for both sequencers
# ------------------------------------------------------------------------------

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SEQ_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SEQ_DESIGN   ?= loirx_seq

# Design
export DESIGN_NAME        = $(SEQ_DESIGN)
export DESIGN_NICKNAME    = $(SEQ_DESIGN)
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_FLOW_DIR)/../rtl/$(SEQ_DESIGN).sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/$(SEQ_DESIGN).sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
