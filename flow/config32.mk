# quelor_logic32, the quarter-rate build, through the stock ihp-sg13g2 flow
export DESIGN_NAME     = quelor_logic32
export DESIGN_NICKNAME = quelor32
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint32.sdc

# keep adders as written
export SYNTH_ARGS = -noabc

# repair and time both Liberty corners
export CORNERS        = slow fast

# The register ports' hold at the slow corner, against clk200's long tree there, lost a 0.05 ns
# margin in detailed routing.
export HOLD_SLACK_MARGIN = 0.15

# Inputs only: a port buffer on clk200 would sit on the word clock's net, where the clock-tree
# builder takes it for a finished tree and builds none.
export BUFFER_PORTS_ARGS = -inputs

# the platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Detailed routing stalled near 1900 violations on Metal2 at 45 % and 0.60, so the cells get
# more room and a free site on each side for the router's pin access.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.58
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export TNS_END_PERCENT  = 100

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break M1.b, so fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1

# Repair to the word clock's budget of 4.7 ns at the slow corner, 0.3 ns under its period.
# clk400's budget of 2.35 ns needs only half of that margin.
export SETUP_SLACK_MARGIN = 0.3
