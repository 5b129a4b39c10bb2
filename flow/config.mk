# ============================================================================
# config.mk  stock-flow settings of the controller
# ============================================================================

FLOW_SOURCE := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
ODISAR_ROOT := $(realpath $(FLOW_SOURCE)/..)
HD_LIBRARY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ODISAR_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_SOURCE)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit has no 125 C view, so the slow corner is its slowest view at the
# low supply and the fast corner its fastest at the high supply.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired 0.1 ns beyond zero because the flow's own parasitics are
# not the minimum-RC extraction that the fast corner is timed with.
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and run
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export OR_SEED = 42
