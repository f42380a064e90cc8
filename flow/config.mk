export DESIGN_NAME = smash_logic
export DESIGN_NICKNAME = smash_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dem.sv $(PROJECT_ROOT)/rtl/smash_out.sv \
                       $(PROJECT_ROOT)/rtl/smash_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# FLOORPLAN
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.4

# TIMING CORNERS
# The flow repairs at the slow and the fast corner together, and keeps a hold
# margin for the routed parasitics.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
