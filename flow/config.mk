# Encoder flow configuration for ORFS

export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2

ENCODER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(ENCODER_FLOW)/../rtl/encoder.sv)
export SDC_FILE = $(ENCODER_FLOW)/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes abc's period from the SDC by a pattern that this SDC's period variable misses
export ABC_CLOCK_PERIOD_IN_PS = 2000

# The flow unsets SDC_FILE before the clock tree step, so the post-CTS script finds the SDC by this name.
export ENCODER_SDC = $(SDC_FILE)
export ENCODER_RETIME = $(abspath $(ENCODER_FLOW)/../benches/retime_flop.csv)

# Liberty of the kit
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Buffer every port, and give the outputs the kit buffers that spice/triad.spice drives the gates with
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sg13g2_buf_2
export POST_GLOBAL_PLACE_TCL = $(ENCODER_FLOW)/output_buffers.tcl

# Timing repair, after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Clock tree within the Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8

# Tracks on the cells' grid, and routing
export MAKE_TRACKS = $(ENCODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ENCODER_FLOW)/fastroute.tcl
export OR_SEED = 7

# Decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
