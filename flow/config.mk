# sinc3 decimator on the stock ihp-sg13g2 platform
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(FLOW_DIR)/../rtl/sinc3.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping, since the 390 ns period leaves nothing for speed to win
export ABC_AREA = 1

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Core on the site grid, about 60% filled by the synthesised cells
export DIE_AREA = 0 0 231.84 234.36
export CORE_AREA = 17.76 18.90 214.08 215.46
export PLACE_DENSITY = 0.70

# Clock tree under the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# We fill with plain fillers, because decap cells break Metal1 spacing beside some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
