FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = puftick_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/puftick_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/puftick_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow's own ABC scripts mapped a cut of this logic into 973 cells (area) and 1,331 (speed) where
# Yosys's default mapping gave 640, so run.sh synthesises with flow/synth.tcl first.
export SYNTH_NETLIST_FILES = $(WORK_HOME)/puftick_ctrl_synth.v

# slow and fast timed and repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
# The macro's own cells drive and load every port, so the ports get no buffers of their own.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock trees too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# The tree builder balanced the free-running branch against the gated ones with a chain of
# delay buffers, which ran at 400 MHz and made the gating checks fail. The arguments repeat
# the ones the flow would pass and add -no_insertion_delay.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -buf_list {$(CTS_BUF_LIST)}

# timing repair after the tree, against the SDC read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PUFTICK_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# decaps have no function and stay out of the transistor netlist
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2


export NUM_CORES ?= 1
