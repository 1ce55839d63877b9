export ELLIQ_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = elliq_sar
export PLATFORM = ihp-sg13g2

# the clock gate cell's simulation model stays out of synthesis
export VERILOG_FILES = $(ELLIQ_ROOT)/logic/elliq_sar.sv
export SDC_FILE = $(ELLIQ_ROOT)/flow/elliq_sar.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The platform's tracks are off the cells' grid, which slows routing.
export MAKE_TRACKS = $(ELLIQ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ELLIQ_ROOT)/flow/fastroute.tcl

# Only step_clk, the one clock with more than 8 loads, gets a tree. The free
# clock runs unbuffered from its pin to the first clock gate, and gclk,
# phase_clk and each select_clk drive their 5 to 8 loads straight from their
# gate, because a buffer on gclk would run on every cycle.
# Liberty limits every fanout to 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST = sg13g2_buf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -buf_list $(CTS_BUF_LIST) -clk_nets {step_clk}

# The flow repairs on a nominal extraction, which the timing check widens by
# the wire RC spread, so setup is repaired 0.2 ns beyond zero.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Decap cells break the routing once placed after it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Registers keep their RTL encoding, so that the RTL activity maps onto them.
export SYNTH_ARGS = -nofsm
