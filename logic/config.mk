export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

LOGIC_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export VERILOG_FILES       = $(LOGIC_DIR)seq.sv
export SDC_FILE            = $(LOGIC_DIR)seq.sdc
export SYNTH_HDL_FRONTEND  = slang

# timing and repair at both Liberty corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
# at 0.6 one violation kept the detailed router busy for about 60 iterations, three of its four CPU-minutes
export PLACE_DENSITY    = 0.5

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
