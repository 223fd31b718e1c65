export DESIGN_NAME     = wake
export DESIGN_NICKNAME = wake
export PLATFORM        = ihp-sg13g2

export FORHOLD_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(FORHOLD_ROOT)/rtl/wake.sv
export SDC_FILE      = $(FORHOLD_ROOT)/flow/wake/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs timing at one corner only unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with 0.2 ns to spare for the 5% derate of the sign-off timing.
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# The platform's TopMetal1 straps need about 54 um of core width, far more than the
# logic takes, so the core is set by hand on the site and row grid.
export DIE_AREA  = 0 0 98.4 98.28
export CORE_AREA = 19.2 18.9 79.2 79.38
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FORHOLD_ROOT)/flow/wake/tracks.tcl

# CLOCK TREE
# The kit's Liberty limits fanout to 8, and a larger cluster breaks that limit
# inside the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FORHOLD_ROOT)/flow/wake/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
