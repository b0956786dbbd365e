# Sequencer flow configuration

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_seq.sv
export SDC_FILE = $(DESIGN_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair hold with 100 ps to spare
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Give the core at least 53.6 um each way, or the stock grid's TopMetal
# stripes do not fit, and keep its corners on the site grid (0.48 um) and row
# grid (3.78 um), or a row is lost.
export DIE_AREA = 0 0 89.28 94.5
export CORE_AREA = 17.76 18.9 71.52 75.6

# Clock tree
# Keep clusters to 8 sinks, because Liberty's fanout limit of 8 binds the
# clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routing
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
