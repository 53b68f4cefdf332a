# Sequencer on ihp-sg13g2

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/seq.sdc

# Read the SystemVerilog with the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQ_ROOT)/flow/tracks.tcl

# Clock tree
# Liberty caps every fanout at 8, the tree's too, so leaves get clusters of 8 at most and the root
# gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so the SDC is read again after the tree and timing is
# repaired there, not by the stock step. ORFS has cleared SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl
export SEQ_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# Leave decap cells out of the fill that follows detailed routing, where they are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
