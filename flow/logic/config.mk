# The gain-code decoder through the kit's stock OpenROAD flow (flow/logic.sh runs it)
logic_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = vga_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(logic_dir)/../../rtl/vga_decoder.sv)
export SDC_FILE = $(logic_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(logic_dir)/make_tracks.tcl

# routing
export FASTROUTE_TCL = $(logic_dir)/fastroute.tcl

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out of the fill because it comes after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
