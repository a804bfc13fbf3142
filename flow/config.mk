# TAMIS controller on sg13g2_stdcell

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = tamis_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/tamis_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE = $(FLOW_DIR)/tamis_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 62500

# Corners: the flow repairs both, not only the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# A site of padding on each side of every cell opens Metal2 to the pins, so that detailed
# routing starts with fewer violations and needs fewer passes.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree: Liberty's fanout limit of 8 binds the leaves and the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
