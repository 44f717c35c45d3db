# Test sequencer on sg13g2_stdcell
KOTIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kotix_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KOTIX_FLOW)/../rtl/kotix_seq.sv
export SDC_FILE = $(KOTIX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's power grid fails on a 46 um core, so we give the sequencer a
# 60 um one, on the site and row grid, at a low utilisation.
export DIE_AREA = 0 0 95.04 98.28
export CORE_AREA = 17.76 18.90 77.28 79.38
export PLACE_DENSITY = 0.6

# Clock tree under the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(KOTIX_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KOTIX_FLOW)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
