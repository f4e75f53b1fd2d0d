# sibvref_tac on sky130hd

TAC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TAC_ROOT := $(patsubst %/,%,$(dir $(TAC_FLOW_DIR)))
TAC_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sibvref_tac
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(TAC_ROOT)/rtl/sibvref_tac.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TAC_FLOW_DIR)/constraint.sdc

# The flow reads ABC's target from the SDC's text, where the period is a Tcl variable, so it is set here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Repair corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TAC_LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TAC_LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# Port budgets follow the built tree
# The port delays count from the registers' mean clock arrival, so the flow's own repair after clock tree
# synthesis is skipped and post_cts.tcl reads the constraints again with the tree in place before it repairs.
# SDC_FILE is erased before that stage, so the path is passed again as TAC_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TAC_FLOW_DIR)/post_cts.tcl
export TAC_SDC_FILE = $(SDC_FILE)
