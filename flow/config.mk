LOGIC_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/cal_logic.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/cal_logic.sdc

# CORNERS
# The flow repairs against both corners' Liberty, and hold is repaired with margin because the
# final slack is read again with one corner loaded at a time.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is 100 um square, because the platform's power ring needs at least that, and sits
# 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break Metal1 spacing in the kit's DRC, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
