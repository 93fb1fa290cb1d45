export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

export SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SAR_FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the clock gate of sar_cal becomes the kit's sg13g2_lgcp_1 through the platform's map file
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# both corners repaired
# the hold margin covers the wider capacitance spread of the flow bench
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# filler without decap cells, placed ahead of detailed routing so that the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SAR_FLOW_DIR)/fill.tcl
