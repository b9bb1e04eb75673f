# Mahos control logic in the stock flow

MAHOS_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MAHOS_ROOT := $(abspath $(MAHOS_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mahos_ctrl
export DESIGN_NICKNAME = mahos_ctrl
export PLATFORM = sky130hd

# Read the RTL and the constraints
export VERILOG_FILES = $(MAHOS_ROOT)/rtl/mahos_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MAHOS_FLOW)/mahos_ctrl.sdc
export MAHOS_SDC = $(SDC_FILE)

# Give synthesis the period in ps, because the flow would read the SDC's 20
# (ns) as 20 ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Time and repair at the slow and fast corners
# These are the kit's nearest views to the specification's range: it has no
# 125 C or 1.98 V library for sky130_fd_sc_hd.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die
# The core is far larger than the cells need, so that it holds a strap of the
# power grid's met4 and met5 (27 um pitch).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Repair timing after the tree with the port budgets read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MAHOS_FLOW)/post_cts.tcl

# Pad the tie cell before each legalisation
export PRE_GLOBAL_PLACE_TCL = $(MAHOS_FLOW)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(MAHOS_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(MAHOS_FLOW)/padding.tcl
export PRE_CTS_TCL = $(MAHOS_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(MAHOS_FLOW)/padding.tcl

# Write each corner's worst slack after the final extraction
export POST_FINAL_REPORT_TCL = $(MAHOS_FLOW)/corner_slack.tcl
