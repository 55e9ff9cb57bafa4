# ============================================================================
# config.mk : OpenROAD-flow-scripts settings for rx_logic on ASAP7
# ============================================================================

RX_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RX_ROOT     := $(abspath $(RX_FLOW_DIR)/..)

# Design
export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export VERILOG_FILES      = $(sort $(wildcard $(RX_ROOT)/rtl/*.sv))
export SDC_FILE           = $(RX_FLOW_DIR)/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps the adders itself: the kit's full-adder cells left the slice
# decode far over one clk_2g cycle at the slow corner.
export ADDER_MAP_FILE     =

# Corners
# Synthesis maps to the slow corner; placement and routing repair both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Timing repair
# The SDC must be read again once the tree is built, so that the port
# budgets count from the propagated clocks. SDC_FILE is unset by then, so
# post_cts.tcl takes the path from RX_SDC_FILE.
export SETUP_SLACK_MARGIN     = 10
export HOLD_SLACK_MARGIN      = 15
export SKIP_CTS_REPAIR_TIMING = 1
# repair_timing after the tree stops with ODB-0445 on the tree's
# non-default rule
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -apply_ndr none
export POST_SYNTH_TCL         = $(RX_FLOW_DIR)/post_synth.tcl
export PRE_CTS_TCL            = $(RX_FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(RX_FLOW_DIR)/post_cts.tcl
export RX_SDC_FILE            = $(SDC_FILE)
