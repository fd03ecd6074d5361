FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = luzar_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/luzar_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/luzar_trim.sdc
export LUZAR_SDC = $(FLOW_DIR)/luzar_trim.sdc

# FLOORPLAN
# The power ring sits in the core margin and the upper stripes are 75.6 um apart.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal and active fill, for the density rules of the DRC deck
export USE_FILL = 1
