export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(HAMSTIM_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(HAMSTIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.05

# timing repair after the tree runs from POST_CTS_TCL, with the port budgets measured on the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HAMSTIM_ROOT)/flow/post_cts.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' own grid
export MAKE_TRACKS   = $(HAMSTIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HAMSTIM_ROOT)/flow/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
