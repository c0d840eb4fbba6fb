flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = channel_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(flow_dir)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/channel_logic.sdc

# LIBERTY
# Synthesis maps on the kit's typical view, as the project's own synthesis does.
# The flow repairs at both ends of the range.
export LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree's leaves are held to it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill goes in after detailed routing, so it holds no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
