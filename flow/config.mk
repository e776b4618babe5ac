FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPOSITORY := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REPOSITORY)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# Half-full rows keep the clock and request wires short, which the 1 MS/s power needs.
export CORE_UTILIZATION = 50
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on clock nets too, hence clusters of 8.
# Latency balancing is off: it delays the gated trees to match the free-running
# one and adds about 0.3 ns to every DAC request, TRACK and cmp_clk, which must
# reach their pins 1.5 ns after the CLK edge. The tree is built of buf_2 and
# buf_4, which draw a third less clock power than buf_8 and still meet it.
# With balancing off, the dummy load cells that CTS hangs on light leaves only
# draw clock power, so they are not used: leaving out its seven dummy loads
# took 2 uW off the 1 MS/s power. The cluster diameter is raised from 50 to
# 100 um. Only the gated clock gets a tree: the CLK input buffer drives the
# two clock gates and the four synchroniser flops, and each other gate drives
# its own flops, because a tree of buf_4 on each 60 MHz net cost about 13 uW
# at 1 MS/s and put three more buffers ahead of the run gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers 100 -sink_clustering_size 8 -no_insertion_delay \
  -buf_list "sg13g2_buf_2 sg13g2_buf_4" -dont_use_dummy_load \
  -sink_clustering_max_diameter 100 -clk_nets "gclk"

# TIMING REPAIR
# The setup margin covers the step from estimated to extracted parasitics on
# TRACK, which closes with little to spare.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# FILL
# Fill only: it goes in after detailed routing, where decap cells are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# KEPT CELLS
# The flow's only hook ahead of its buffer removal is the footprint script.
export FOOTPRINT_TCL = $(FLOW_DIR)/keep.tcl
