# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of the sequencer
# ------------------------------------------------------------------------------

TK_FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
TK_ROOT     := $(patsubst %/,%,$(dir $(TK_FLOW_DIR)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = tk_seq
export DESIGN_NICKNAME    = tk_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(TK_ROOT)/rtl/tk_seq.sv
export SDC_FILE           = $(TK_FLOW_DIR)/tk_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The period in the SDC is in ns, and ABC wants ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

TK_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(TK_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(TK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA  = 0 0 300 300
export CORE_AREA = 10 10 290 290

export PLACE_DENSITY = 0.50

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------

# CTS leaves timing repair to the hook, which reads the SDC again once the
# tree is built so that the port budgets count from the real clock arrival.
# ORFS unsets SDC_FILE before CTS, hence a name of our own.
export TK_SDC                 = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TK_FLOW_DIR)/post_cts.tcl

# conb_1 next to some cells breaks npc.2, so it is padded at every
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(TK_FLOW_DIR)/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TK_FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL                      = $(TK_FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(TK_FLOW_DIR)/pad_tie.tcl
