export DESIGN_NAME     = sylvan_tick_logic
export DESIGN_NICKNAME = sylvan_tick_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/sylvan_tick_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc

# ABC would otherwise take the 20 ns reference period, the first in the SDC, and the divided-clock
# counter needs the 2.886 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 2886

# TIMING CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.72

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too: clusters of 8 at the leaves, and a buffer every
# 60 um so that the root drives no more than 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Decap cells break the kit's M1.b rule, so fill is filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ROUTING
export MAKE_TRACKS   = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
