FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# SYNTHESIS
# Area mapping: the clock leaves ample slack, and fewer cells route faster.
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
# A site of padding on each side of every cell leaves the detailed router room for pin access.
# Its run time dropped by a third against a denser placement without padding.
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too, so leaf clusters take 8 sinks at most.
# The tree is built without the root's double-spacing rule, because the detailed router then
# spent minutes on a few spacing violations at the root buffer's pins.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -apply_ndr none

# ROUTING
# The platform's tracks are off the cells' grid, so tracks follow the 0.48 by 0.42 um grid.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells filled in after detailed routing leave violations on this kit, so fill takes fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
