# Sequencer through the stock OpenROAD flow on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The kit's power grid needs a core about 55 um wide for its TopMetal1 straps, so we give 60 um, far more than the cells need.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6
# Keep pins off the east and west edges, where the ring has a via stack at every row.
# A Metal3 pin there held a spacing violation against VDD through 19 router iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Corners
# The flow repairs one corner unless it is given both, so it times the slow and fast Liberty together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so we lay our own on Metal1 to Metal5.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, as signoff help closing advises for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
