# Ninta sequencer in the stock flow

FLOW_SOURCES := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)..)

export DESIGN_NAME = ninta_seq
export DESIGN_NICKNAME = ninta_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ninta_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)ninta_seq.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCES)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)fastroute.tcl

# Leave the ports unbuffered, so every match bit drives only the logic that the RTL gives it,
# and buffer the two windows by hand
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(FLOW_SOURCES)windows.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill only with sg13g2_fill cells. Decap cells leak through their gate oxide while the
# sequencer is awake, and they break M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES ?= 2
