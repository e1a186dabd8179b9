# xo_trim on sky130hd
export DESIGN_NAME = xo_trim
export DESIGN_NICKNAME = xo_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(XO_TRIM_RTL)
export SDC_FILE = $(XO_TRIM_FLOW)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# Slow and fast corners
# The IP runs from 1.62 to 1.98 V over -40 to 85 C. The nearest libraries that bound it are at
# 1.60 V and 1.95 V, and there is none at 1.98 V, so the fast corner is 30 mV short of the top.
# At 1.60 V the ss cells are slower at -40 C than at 100 C (temperature inversion): the routed
# block had less than half the setup slack at ss_n40C_1v60 that it had at ss_100C_1v60. Its hold
# slack was lower at ff_n40C_1v95 than at ff_100C_1v95. The flow repairs both corners in one
# session, and run.sh times each again on its own.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree
# The stock repair after CTS runs on port budgets from before the tree. It is skipped, and the
# POST_CTS_TCL hook reads the constraints again with the tree in place and repairs then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(XO_TRIM_FLOW)/post_cts.tcl
