export DESIGN_NAME = sleep_seq
export DESIGN_NICKNAME = sleep_seq
export PLATFORM = ihp-sg13g2

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../../rtl/sleep_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# both library corners in one run, so repair sees slow setup and fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# small die for a few registers. The platform's grid needs a core of at
# least 53.6 um each way for its TopMetal straps (PDN-0185); the core is on
# the site and row grid.
export DIE_AREA = 0 0 94 94
export CORE_AREA = 17.76 18.9 76.32 75.6
export PLACE_DENSITY = 0.5

# the platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
