# Krevo controller on ihp-sg13g2

export DESIGN_NAME = krevo_ctrl
export PLATFORM    = ihp-sg13g2
export NUM_CORES   = 2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/krevo_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both library corners
# Each stage repairs against the slow and the fast Liberty together.
export CORNERS = slow fast

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die. The
# edges sit on the 0.48 um site grid in x and on whole 3.78 um rows in y,
# which are also multiples of the 0.42 um track pitch.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# Fill with filler cells only
# The platform's list also holds decap cells, which are not clean when they
# are placed after detailed routing, as this flow does.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well as the data nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree
# The ports' budgets count from the registers' mean clock arrival, which is
# known only once the tree is built, so the stock repair is skipped and
# post_cts.tcl reads the SDC again before it repairs. SDC_FILE is erased by
# then, so the path goes under a name of the project's own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(DESIGN_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fix the detailed router's seed so that runs repeat
export OR_SEED = 42
