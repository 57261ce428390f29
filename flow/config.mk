export DESIGN_NAME = readout
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/readout.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Every repair step and the final report see both corners at once.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too. Clusters of 8 keep the leaves within it,
# and a buffer every 50 um keeps the root within it (at 100 um the root drove 16 buffers).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b, so only plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
