# bq_ctrl through the stock ORFS flow on ihp-sg13g2, read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG
BQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = bq_ctrl
export DESIGN_NICKNAME = bq_ctrl
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(BQ_ROOT)/rtl/*.sv))
export SDC_FILE           = $(BQ_ROOT)/flow/constraints.sdc

# Kit Liberty, mapped at the slow corner and repaired at both
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow reads the period for ABC from the SDC's text, and reads a Tcl variable there as 0. We give it the
# MMD clock's 7 ns less the clock tree, set-up, uncertainty and the 5% derate.
export ABC_CLOCK_PERIOD_IN_PS = 6000
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# The bench reads only the routed database, the router's DRC report and its log, so the stages' metrics reports
# are left out
export SKIP_REPORT_METRICS = 1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and the router's layer adjustment
export MAKE_TRACKS   = $(BQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BQ_ROOT)/flow/fastroute.tcl

# Fillers without decaps. They go in after routing, because the router's antenna repair needs free sites for
# its diodes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
