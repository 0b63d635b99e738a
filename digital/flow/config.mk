# OpenROAD flow scripts: the SAR logic on the ihp-sg13g2 platform. `make digital` in the project's
# root runs it with WORK_HOME under build/sar_logic.
export DESIGN_NAME = sar_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../sar_logic.v
export SDC_FILE = $(FLOW_DIR)sar_logic.sdc
export SAR_LOGIC_SDC = $(FLOW_DIR)sar_logic.sdc

# Fill cells only: the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Floorplan: a small block with no core ring (own grid in pdn.tcl).
export DIE_AREA = 0 0 96 96
export CORE_AREA = 4.8 7.56 91.2 87.78
export PDN_TCL = $(FLOW_DIR)pdn.tcl
export PLACE_DENSITY = 0.6

export PRE_FLOORPLAN_TCL = $(FLOW_DIR)pre_floorplan.tcl

# Timing at the slow and the fast corner, with hold margin; port budgets after the tree.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export OR_SEED = 1
