# ---------------------------------------------------------------------------
# config.mk: stock asap7 flow settings for the PLL logic
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---------------------------------------------------------------- design
export PLATFORM           = asap7
export DESIGN_NAME        = qpll_logic
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,qpll_pkg.sv qpll_sync.sv qpll_fb_count.sv \
                              qpll_band_search.sv qpll_gain_trim.sv qpll_lock_detect.sv \
                              qpll_regs.sv qpll_sequencer.sv qpll_logic.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
# Synthesis maps on the slow library; placement, tree and routing repair
# both corners.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# ---------------------------------------------------------------- floorplan
# At 30% and 0.50 the router took as long and started from 590 violations
# against 498 here.
export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.65

# A free site beside each cell keeps neighbouring pins apart on M1 and M2,
# so the detailed router starts with fewer violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---------------------------------------------------------------- routing
# Signals stay on M2 to M5 and leave M6 and M7 to the wiring above the
# block. The detailed router's first two passes reroute every net, and each
# is about a tenth cheaper on four layers than on six.
export MAX_ROUTING_LAYER  = M5

# Detailed routing stops after a set number of iterations, so a layout
# that does not converge ends with its violations counted.
export DETAILED_ROUTE_END_ITERATION = 8

# ---------------------------------------------------------------- reports
# The bench times the routed database itself at both corners, power
# included, so the stage reports are skipped.
export SKIP_REPORT_METRICS = 1

# ---------------------------------------------------------------- run
export NUM_CORES          = 2
