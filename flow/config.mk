export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both ends, since the stock flow repairs one corner otherwise
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# small floorplan, inside the platform's core margin for the supply ring
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# each tree has a few sinks at 100 MHz, and buf_1 keeps the locked power near 40 uW where buf_4 took 56 uW
export CTS_BUF_LIST = sg13g2_buf_1

export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
