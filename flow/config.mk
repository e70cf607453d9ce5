export DESIGN_NAME = controller
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/controller.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/controller.sdc

# CORNERS
# At 1.60 V the cold ss view is slower than the hot one, and the cold ff view has the least hold slack.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# TIMING REPAIR
# Hold is repaired to 0.2 ns so that the routed layout, timed one corner at a time, keeps a margin.
# The repair after the tree runs in our own hook, and SDC_FILE is cleared before that step, so the
# hook reads the SDC under a name of its own.
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(FLOW_DIR)/controller.sdc
