# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the test logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = luatic_test
export DESIGN_NICKNAME = luatic_test
export PLATFORM        = sky130hd

# sources
export VERILOG_FILES      ?= $(FLOW_DIR)../rtl/luatic_test.sv
export SDC_FILE            = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# The flow reads the period for ABC from the SDC with a pattern that a
# period set through a variable defeats, so it is given here (CLK, in ps).
export ABC_CLOCK_PERIOD_IN_PS = 7000000

# corners
# The slowest view at 1.60 V and the fastest at 1.95 V are the kit's nearest
# to the supply range. No view reaches 1.98 V, so the fast corner is a little
# slower than the top of the range.
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair
# Hold is repaired to 0.3 ns beyond zero at both corners, to leave room for
# the difference between the flow's estimate and the final extraction. The
# delay buffers this puts between synchroniser stages take well under 1 ns
# of their settling time, out of a 7 us clock period.
export HOLD_SLACK_MARGIN = 0.3
export TNS_END_PERCENT   = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# routing
# The router stops after 20 iterations and leaves any violation to the report.
export DETAILED_ROUTE_END_ITERATION = 20
