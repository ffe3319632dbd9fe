# ocaclk7_ctrl through the stock OpenROAD flow on asap7 (DESIGN_CONFIG for make -f $FLOW_HOME/Makefile).
# flow/run.py runs it in a work folder of its own (WORK_HOME); nothing is written here or under $FLOW_HOME.

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM        = asap7
export DESIGN_NAME     = ocaclk7_ctrl
export DESIGN_NICKNAME = ocaclk7_ctrl

# The RTL, read by slang as the flow does it; the pump table is included from rtl/.
export VERILOG_FILES        = $(ROOT_DIR)/rtl/ocaclk7_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(ROOT_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/constraints.sdc

# Synthesis maps on the slow library (the platform's default is the fast one); placement, the
# tree, routing and the final report time the slow and fast corners together.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# A small die: synthesis maps 170 um2 of cells (1256, 171 of them flops), 25 % of the core
# (675 um2, about 30 um square with the 2 um margin), placed at 0.40, so that the 36 pins and the
# M2..M7 routing have room (40 % and 0.55, without the padding below, took four router iterations
# and 6.8 CPU-minutes against three and 5.5).
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

# two free sites beside every cell: pin access then sees single cells rather than abutted rows
# (12 s instead of 25 s, in global and again in detailed routing), and the router's two full
# passes are shorter (doc/notes/flow-router-cpu.md)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Hold is repaired 20 ps beyond zero (ps, the SDC's unit), so that the routed and extracted
# figure keeps its sign after the last parasitics.
export HOLD_SLACK_MARGIN = 20

# The cores the run is given: run.py passes NUM_CORES; by hand, nproc.
export NUM_CORES ?= $(shell nproc)

# The final report also writes the worst setup and hold slack at each corner (6_finish_corners.rpt).
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
