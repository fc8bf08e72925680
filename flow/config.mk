# ----------------------------------------------------------------------------
# config.mk    ORFS settings for the throw sequencer
# ----------------------------------------------------------------------------

GEMTHROW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GEMTHROW_ROOT := $(abspath $(GEMTHROW_FLOW)/..)
SKY130_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = throw_sequencer
export DESIGN_NICKNAME    = throw_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(GEMTHROW_ROOT)/rtl/throw_sequencer.sv
export VERILOG_TOP_PARAMS = DEAD 3 BOOST 16
export SDC_FILE           = $(GEMTHROW_FLOW)/constraint.sdc

# ----------------------------------------------------------------------------
# Library corners
# ----------------------------------------------------------------------------

# The stock flow repairs only the corners it is given, so both extremes go
# in. Synthesis still maps with the platform's typical view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
