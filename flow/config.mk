FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = atitherm_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/atitherm_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# corners for repair and timing
#
# The ss file at 1.60 V is the nearest at or below the 1.71 V floor, and at that supply
# the -40 C file is slower than the 100 C one, so it bounds every delay from 0 to 105 C.
# The ff files are all at 1.95 V, just above the 1.89 V ceiling, and there the 100 C file
# is the faster, so it bounds the short paths of the whole range.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the idle clock reaches the gate and the synchroniser every cycle, so the tree is
# built from small buffers to keep its switching out of the sleep current
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# The kit's ss model of pfet_01v8_hvt at W 0.42 um L 0.5 um fails BSIM4's own parameter
# check and leaks 0.8 uA at 105 C with its gate off. Only dlygate4sd3_1 holds that device,
# and four of them as hold buffers drew 3.3 uA in the sleep bench at ss_cold.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

export NUM_CORES = 2
