# sar_logic on sky130hd

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Sources
# The clock gate in flow/ replaces rtl/clock_gate.sv so that each gate maps
# onto the library's integrated clock gate.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,sar_logic.sv sar_ctrl.sv order_reg.sv unit_map.sv) \
                       $(FLOW_DIR)/clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# Corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Clock tree
# Build the tree without latency balancing or dummy loads. Balancing put 22
# delay buffers ahead of the ungated registers to match the clock gates, and
# the two added 9.5 uW at tt. At 3.2 MHz the skew left costs 7 hold buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -buf_list "sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8"

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Routing
# The detailed router looks for one access point a pin, not three. That cut
# its pin access from a minute to a quarter of one on two cores.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# Keep to two cores, as CI gives the flow
export NUM_CORES ?= 2
