# sar_cal on the stock flow

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Overfix hold by 0.1 ns, because the routed parasitics move the slack
# after the last repair.
export HOLD_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 30

# Build the clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
# The flow script writes copies of the kit's track and FastRoute scripts
# under WORK_HOME with pitches of 0.48 by 0.42 um and a layer adjustment of
# 0.3, because the kit's tracks miss the cells' grid.
export MAKE_TRACKS = $(WORK_HOME)/kit/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/kit/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
