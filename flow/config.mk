TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_trim
export PLATFORM    = ihp-sg13g2

# SystemVerilog through the slang front end built into yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/sar_trim.sv
export SDC_FILE      = $(TRIM_FLOW_DIR)/sar_trim.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# die and core, the core on the site and row grid inside the platform's supply ring
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.76 18.9 82.56 79.38
export PLACE_DENSITY = 0.65

# clock tree, kept within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid and global routing
export MAKE_TRACKS   = $(TRIM_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
