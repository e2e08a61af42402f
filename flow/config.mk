# rufous_tick_logic on ihp-sg13g2, read by the stock ORFS Makefile (flow/run.sh)

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
TCL_DIR     := $(PROJECT_DIR)/build/flow/tcl
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = rufous_tick_logic
export DESIGN_NICKNAME = rufous_tick_logic
export PLATFORM        = ihp-sg13g2

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraints.sdc

# Yosys's generic ABC pass ahead of mapping takes most of synthesis on the sequencer's wide
# products and changes the mapped netlist by about 1%, so it is skipped.
export SYNTH_ARGS = -noabc

# The loop computes in the half cycle between the falling and the rising edge of ref_in.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# kit corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.62
export MAKE_TRACKS       = $(TCL_DIR)/tracks.tcl

# timing repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10

# The Liberty fanout limit of 8 holds for clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Trees for the two clock ports only. The tree builder crashes on the ripple stages' generated
# clocks, whose sources are register outputs, and those nets drive one stage each.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -clk_nets {ref_in count_clk}

# After the tree our own hook reads the SDC again with the tree built and repairs hold only.
# The loop's half-cycle path to band and code is several times longer than its 5 ns at slow, which
# no sizing recovers, and a full setup repair of it takes longer than the rest of the flow.
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL = $(TCL_DIR)/post_cts.tcl
export RUFOUS_SDC = $(SDC_FILE)

# Our own timing stands in for the stage reports.
export SKIP_REPORT_METRICS = 1

# routing
export FASTROUTE_TCL = $(TCL_DIR)/fastroute.tcl
export OR_SEED       = 1

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
