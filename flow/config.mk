export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The platform's adder map gives ripple carry chains, 2.4 ns short of 10 ns at the slow corner
export ADDER_MAP_FILE :=

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2
export POST_FLOORPLAN_TCL = $(PROJECT_FLOW)/resynth.tcl

export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/figures.tcl
export NUM_CORES ?= $(shell nproc)
