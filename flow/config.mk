# ==============================================================================
# config.mk  ORFS configuration of the woltile logic
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = woltile_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export WOLTILE_SDC        = $(FLOW_DIR)constraint.sdc

# ------------------------------------------------------------------------------
# Libraries and corners
# ------------------------------------------------------------------------------
# The cells are LVT: on the regular cells the 10-bit sigma-delta accumulator
# missed 640 ps at the slow corner. The platform's default corner is the
# fast one, so synthesis is pointed at the slow libraries.
export ASAP7_USE_VT    = LVT
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Cells whose inputs are short M1 pins on adjacent 54 nm columns are left out.
# Such pins share only three M2 tracks, and two vias landed on the same track
# end 26 nm apart, inside the 31 nm end-of-line keep-out of M2. In the first
# pass of the detailed router these cells had the most such faults per
# instance. The platform assigns its own list after this file is read, so the
# whole list is given here.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
                                 AO221x1_ASAP7* AO221x2_ASAP7* AO222x2_ASAP7* \
                                 AO32x1_ASAP7* AO32x2_ASAP7* OA222x2_ASAP7* \
                                 OA33x2_ASAP7*

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40
export GPL_TIMING_DRIVEN = 0

# One free site is kept on each side of every cell. Pin access then works on
# small groups of cells instead of long rows of abutting ones, which took
# nine tenths of the global-route time.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The tree is repaired against the SDC read again once it is built, so that
# the port budgets count from the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 10
export SETUP_SLACK_MARGIN     = 10

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The block routes on M2 to M5. M6 and M7 carried no wire but made every
# detailed-route window larger.
export MAX_ROUTING_LAYER = M5
export FASTROUTE_TCL     = $(FLOW_DIR)fastroute.tcl

# The pin access of global routing is kept for the detailed router, which
# would otherwise compute it again. No cell may change in between, so the
# timing repair after global routing is skipped.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -no_pin_access -droute_end_iter 64 -verbose 1

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
