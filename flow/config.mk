export DESIGN_NAME = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM = sky130hd

# one thread: the block is small and the machine is shared
export NUM_CORES = 1

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/test_ctrl.sdc

# timing corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Timing repair after the tree runs in POST_CTS_TCL, once the SDC has been
# read again with the tree built. SDC_FILE is unset by then, so the path is
# passed under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export CONTROLLER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The data loads of test_csn count as macro sinks to the tree builder, which
# then pads the register branch with delay buffers to match them. The
# controller has no macro, so insertion delays are switched off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
