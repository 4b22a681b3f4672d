FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CORLEX_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = corlex_seq
export DESIGN_NICKNAME = corlex_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CORLEX_ROOT)/rtl/corlex_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/corlex_seq.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the hook reads this copy of the path.
export CORLEX_SDC = $(SDC_FILE)

# TIMING CORNERS
# Repair sees the slow and fast corners together, from the platform's Liberty lists.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1  # ns, for the bench's scaled RC

# write_sdc drops the derate, so every stage sets it again where it loads its RC.
export LAYER_PARASITICS_FILE = $(FLOW_DIR)/derate.tcl

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree as well. The dummy loads that the
# tree builder adds for balance drive nothing and break Liberty's 1 fF minimum load.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, so decap cells, whose metal the router never saw, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
