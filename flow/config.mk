# ==============================================================================
# config.mk  Logic through the stock flow on sky130hd
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME    = ashmap_logic
export PLATFORM       = sky130hd
export VERILOG_FILES  = $(ROOT_DIR)/rtl/ashmap_sar.sv \
                        $(ROOT_DIR)/rtl/ashmap_decoder.sv \
                        $(ROOT_DIR)/rtl/ashmap_logic.sv
export SDC_FILE       = $(FLOW_DIR)/ashmap_logic.sdc

# Yosys's own ABC pass hangs on a long TMPDIR here, so it is left out
export SYNTH_ARGS     = -noabc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The slow view is cold and low like the project's ss_cold corner. The kit has
# no 125 C view, and at 1.95 V its cold view is the faster for the flops, so
# the fast corner takes that one for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The decoder's bits are registered half a CLK_D cycle after its words. At the
# slow corner an OR gate's output falls in 0.5 to 1.4 ns whatever its size,
# too slow for that half cycle, and the resizer does not restructure gates,
# so synthesis is kept to NOR and inverter forms.
export DONT_USE_CELLS += sky130_fd_sc_hd__or*

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES          = 1

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
