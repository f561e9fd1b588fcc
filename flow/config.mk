FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# design sources and top
export DESIGN_NAME = sieve_sequencer
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sieve_sequencer.sv

export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# corners
# The kit has no view at 125 C or 1.98 V, so the nearest slow (100 C, 1.60 V) and fast (-40 C, 1.95 V) views stand in.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the path is passed again under a name of its own.
export SEQUENCER_SDC = $(SDC_FILE)
