export DESIGN_NAME = rx_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/rx_ctrl.sv)
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# repair at both corners, not at the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# at 30 % the core is 44 um wide, too narrow for the grid's TopMetal1 straps
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl

# the platform's FASTROUTE_TCL would set a layer adjustment of 0.05 in place of this one
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# The fill goes in after detailed routing, so decap cells are left out of it, because their
# Metal1 supply fingers would never be seen by the router.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
export NUM_CORES = 2
