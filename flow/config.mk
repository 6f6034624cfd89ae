# tx_logic on ihp-sg13g2 through the stock OpenROAD flow: make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(PROJECT)/build/flow

# Design
export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/tx_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Both corners are repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl

# Clock tree. Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in POST_CTS_TCL, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
export TX_LOGIC_SDC = $(PROJECT)/flow/tx_logic.sdc

# Routing
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
