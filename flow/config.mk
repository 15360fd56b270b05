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

# each bus on its own side, pins 0.6 um apart on M4 and M5 instead of packed two tracks apart
export IO_CONSTRAINTS   = $(MIMET_FLOW)/pins.tcl
export PLACE_PINS_ARGS  = -min_distance 0.6

# cells spread over the whole core with a site free on each side, which cuts pin access
# from minutes to seconds
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# gates whose short input pins sit on neighbouring M1 tracks held most of the violations left
# after each routing pass; their x2 variants have the pins in the same places. HB4xp67 stays
# in, so hold repair uses a delay cell instead of hundreds of BUFx2. The platform sets its own
# list after this file, so the whole list is given here.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp2_ASAP7* *xp25_ASAP7* *xp33_ASAP7* *xp5_ASAP7* \
  *xp75_ASAP7* INVxp67* NAND2xp67* NOR2xp67* AOI31xp67* OAI31xp67* HB1xp67* HB2xp67* HB3xp67* \
  SDF* ICG* AO221* AO222* AO32* AO33* OA221* OA222* OA33* AOI221* \
  AO21* AND3x1* AND3x2* AND4* AND5* OR3* OR4* OR5* OA211* OA22x2* OA21*

export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

# the tree is built first, then the port budgets are read again against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(MIMET_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(MIMET_FLOW)/corners.tcl

# M2 and M3 held back in global routing only, so placement still sees the platform's capacities
export PRE_GLOBAL_ROUTE_TCL = $(MIMET_FLOW)/global_route.tcl
