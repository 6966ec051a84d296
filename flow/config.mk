# ORFS design configuration of the test logic, read by crav/flow.py
export DESIGN_NAME = crav_counter
export DESIGN_NICKNAME = crav_counter
export PLATFORM = ihp-sg13g2

export CRAV_FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CRAV_FLOW_DIR)/../rtl/crav_counter.sv
export SDC_FILE = $(CRAV_FLOW_DIR)/crav_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its periods through variables, which the platform's scan for
# -period cannot read, so ABC gets the divided clock's period here.
export ABC_CLOCK_PERIOD_IN_PS = 2300

# repair at both stdcell corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(CRAV_FLOW_DIR)/make_tracks.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(CRAV_FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(CRAV_FLOW_DIR)/fill_before_route.tcl

# Plain fill without decap cells, placed before the detailed route so that
# the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
