# cal_sar on sg13g2_stdcell

FLOW_SOURCES := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# Read the SystemVerilog through slang, which Yosys has built in
export SYNTH_HDL_FRONTEND = slang

# Time and repair every step at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring sits 20 um inside the die. The core of 120 um keeps the cells
# below the placement density, which the placer would otherwise raise.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.4

# Routing tracks and global routing
# The platform's tracks miss the cells' grid, so every signal layer gets the
# site's pitches.
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold past zero, to keep a margin over the flow's own timing
export HOLD_SLACK_MARGIN = 0.1

# Fill with fill cells only, because the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Seed the detailed router
export OR_SEED = 1

# Write each corner's worst slack after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_slack.tcl

# Share the machine, unless the environment sets its own count
export NUM_CORES ?= 3
