# Conversion control on sg13g2_stdcell

SLICE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SLICE_RTL := $(abspath $(SLICE_FLOW)/../rtl)

# Design
export DESIGN_NAME = control
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SLICE_RTL)/reset_synchroniser.sv $(SLICE_RTL)/sequencer.sv $(SLICE_RTL)/decimator.sv $(SLICE_RTL)/control.sv
export SDC_FILE = $(SLICE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs only the corners it is given, so it gets both ends of the kit.
# The hold margin leaves room for the 5 % derate that the bench times with.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# A looser placement with one site of padding halves the time of detailed routing, which is most of the run.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(SLICE_FLOW)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8 sinks and the root gets buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(SLICE_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
