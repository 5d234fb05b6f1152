FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = intrel_logic
export DESIGN_NICKNAME = intrel_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(LOGIC_DIR)/rtl/,sync2.sv sar.sv sequencer.sv line.sv prbs.sv regs.sv word2to1.sv intrel_logic.sv)
export SDC_FILE = $(FLOW_DIR)/intrel_logic.sdc

# timed and repaired at both library corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the platform's tracks miss the cell grid, which slows pin access several times
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the library's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
