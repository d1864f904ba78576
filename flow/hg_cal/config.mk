# hg_cal through the stock OpenROAD flow on ihp-sg13g2
HG_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
HG_FLOW := $(HG_ROOT)/flow/hg_cal

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = hg_cal
export DESIGN_NICKNAME = hg_cal

export VERILOG_FILES = $(HG_ROOT)/rtl/hg_cal.sv
export SDC_FILE = $(HG_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan: a 74 x 72 um core inside the power ring, about half filled
export DIE_AREA = 0 0 114.24 115.92
export CORE_AREA = 20.16 22.68 94.08 94.5
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so we lay our own and ease the global router.
export MAKE_TRACKS = $(HG_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HG_FLOW)/fastroute.tcl

# Decap cells placed by the filler break the rules, so only plain fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
