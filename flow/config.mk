# ======================================================================
# config.mk : controller on the stock ASAP7 flow
# ======================================================================

export PLATFORM            = asap7
export DESIGN_NAME         = pll_controller
export DESIGN_NICKNAME     = pll_controller

export VERILOG_FILES       = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc

# Synthesis at the slow corner; repair at slow and fast
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20

# Floorplan
export CORE_UTILIZATION    = 50
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60

# Six router passes (0 to 5) bound the run time of a route that does
# not clear.  The bench prints the pass that first leaves no violation.
export DETAILED_ROUTE_END_ITERATION = 5
# The detailed router takes the pin access that the global route step
# computed and keeps in the database, in place of computing it again
# (about 110 processor-seconds).  The global route step's repairs resized,
# buffered and moved nothing, and the routed DEF came out byte for byte
# the same as with the router's own pin access
# (doc/notes/ci-processor-time.md, attempt 12).  The other arguments are
# the stock flow's own.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Slack at each corner, for flow/run.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/slack.tcl
