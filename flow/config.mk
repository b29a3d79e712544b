#-------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for sar_ctrl
#-------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design
export DESIGN_NAME        = sar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/logic/sar_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow drops SDC_FILE after synthesis, so the tree stage reads the
# constraints again under this name.
export SAR_CTRL_SDC       = $(SDC_FILE)

# Outputs
export WORK_HOME          = $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT       = base
export NUM_CORES          = 1

# Corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl

# Clock tree
# Liberty limits every sg13g2 output to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The port budgets count from the mean register clock arrival, which exists
# only once the tree is built, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# Routing
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill
# Decap cells are left out because the flow places fill after detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
