export DESIGN_NAME = qdsm_cfg
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# SYNTHESIS
export VERILOG_FILES = $(PROJECT_DIR)/rtl/qdsm_cfg.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# ROUTING
# The platform's tracks miss the cells' grid and slow the router down, so the tracks are remade
# on it (0.48 um in x, 0.42 um in y) and the global router's layer adjustment is raised to 0.3.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The fill goes in after detailed routing, where the decap cells' own Metal1 would land on routed
# wires unchecked, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
