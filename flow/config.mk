PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = waspclk_logic
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,mash111.sv waspclk_ctrl.sv waspclk_regs.sv waspclk_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 12200

# Adders are left to abc, because the kit's full-adder cells ripple too slowly at the slow
# corner. The sequencer's band choice missed by 5 ns on them.
export ADDER_MAP_FILE :=

# CORNERS
# The slow view is at a lower supply and the fast one at a higher supply than the
# specification's corners (1.71 and 1.89 V), because the kit has no views at those.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl

# CLOCK TREE
# Input and output budgets count from the tree's mean arrival, so timing is repaired
# after the tree once the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
