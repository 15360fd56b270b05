export MIMET_FLOW      := $(realpath $(dir $(DESIGN_CONFIG)))

export PLATFORM         = asap7
export DESIGN_NAME      = mimet_logic
export DESIGN_NICKNAME  = mimet_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(MIMET_FLOW)/../rtl/*.sv))
export SDC_FILE         = $(MIMET_FLOW)/mimet_logic.sdc

# SDC_FILE is unset by the time the post-CTS hook runs, so it gets its own name
export MIMET_SDC        = $(MIMET_FLOW)/mimet_logic.sdc

# synthesis on the slow library, repair and reports on both corners
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

# the tree is built first, then the port budgets are read again against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(MIMET_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(MIMET_FLOW)/corners.tcl
