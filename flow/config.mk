# The controller through the stock OpenROAD flow on ihp-sg13g2 (run by flow/run.sh).
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(FLOW_DIR)/../rtl

export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = ihp-sg13g2

# The synthesisable modules of rtl/Makefile's CONTROLLER list, without the cosim wrappers.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,controller.sv controller_registers.sv feedback_counter.sv \
                         code_search.sv lock_detector.sv integral_path.sv)
export SDC_FILE       = $(FLOW_DIR)/controller.sdc
# SDC_FILE is unset after the floorplan; flow/post_cts.tcl reads the SDC again by this name.
export CONTROLLER_SDC = $(SDC_FILE)

# Both library corners in every timing step, so that repair sees setup at slow and hold at fast.
export CORNERS = slow fast

# FLOORPLAN
# About 2,600 cells and 38,400 um2 after synthesis: a square core of 63,000 um2 (61 %) inside the
# platform's 17.5 um ring margin, a 288 um die. At 45 % (a 327 um die) detailed routing took 302 s
# against 280 s.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70

# Tracks on the cells' grid (0.48 across, 0.42 up on Metal1 to Metal5) and a global-routing layer
# adjustment of 0.3. With the platform's tracks, which miss the grid, and its 0.05 the same design
# took 143 s in global and 467 s in detailed routing, against 34 s and 280 s.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too: leaves of at most 8 sinks and buffers on the
# root every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow's own repair after the tree would time the ports against the ideal clock: it is skipped,
# and post_cts.tcl reads the SDC again with the tree built and repairs then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# ROUTING
# Plain fill, placed before detailed routing: the decap cells break M1.b of the kit's deck.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_DIR)/fill.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# The figures of the routed design: worst slack at each corner, the derate in force.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
