# ============================================================================
# config.mk  ORFS settings of the control logic
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---- design ----
export PLATFORM          = ihp-sg13g2
export DESIGN_NAME       = nermash_logic
export DESIGN_NICKNAME   = nermash_logic
export VERILOG_FILES     = $(addprefix $(RTL_DIR)/, \
                             nermash_pkg.sv reset_sync.sv ratio_sync.sv lock_detect.sv ctrl_regs.sv \
                             ctrl_sequencer.sv pll_ctrl.sv mash111.sv divctl.sv nermash_logic.sv)
export SDC_FILE          = $(FLOW_DIR)constraint.sdc
export NERMASH_SDC       = $(SDC_FILE)

# ---- synthesis ----
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
# The platform reads ABC's target from a literal -period in the SDC, and this SDC names its periods by variable,
# so ABC would be given 0 ps. It gets div_clk's 6.0 ns instead.
export ABC_CLOCK_PERIOD_IN_PS = 6000

# ---- corners ----
# The flow repairs at both Liberty corners; typical is left to the power figure.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan ----
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55
export MAKE_TRACKS       = $(FLOW_DIR)tracks.tcl

# ---- clock tree ----
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Timing is repaired after the tree in POST_CTS_TCL, once the port budgets can follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# ---- routing ----
export FASTROUTE_TCL     = $(FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED           = 1
