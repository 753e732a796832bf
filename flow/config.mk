PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = pg_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# the flow repairs only the corners that it is given, so both ends are loaded
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export NUM_CORES ?= 2

# synthesis aims at wclk, the fastest clock
export ABC_CLOCK_PERIOD_IN_PS = 4000

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5

# the Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid, and its congestion setting slows routing
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# plain filler, the platform's decap cells left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl
