export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE           = $(FLOW_DIR)/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# the Liberty fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the platform's decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
