LOGIC_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_FOLDER := $(abspath $(LOGIC_FOLDER)/..)
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_sync
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_FOLDER)/rtl/rx_sync.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FOLDER)/rx_sync.sdc
# the flow reads the period from the text of the SDC, where it is a variable
export ABC_CLOCK_PERIOD_IN_PS = 10000

export NUM_CORES ?= 2

# floorplan
# sized by hand near half utilisation, as a die sized by CORE_UTILIZATION is too small for the stock grid
export DIE_AREA = 0 0 120 120
export CORE_AREA = 5 5 115 115

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree
# cts.tcl clears SDC_FILE, so the hook reads the constraints under a name of its own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FOLDER)/post_cts.tcl
export RX_SYNC_SDC = $(SDC_FILE)
