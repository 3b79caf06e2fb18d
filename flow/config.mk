export DESIGN_NAME = kamphase_test
export DESIGN_NICKNAME = kamphase_test
export PLATFORM = ihp-sg13g2

KAMPHASE_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(abspath $(KAMPHASE_FLOW)/../rtl/kamphase_test.sv)
export VERILOG_DEFINES = -D SG13G2_CELLS
export SDC_FILE = $(KAMPHASE_FLOW)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KAMPHASE_FLOW)/make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(KAMPHASE_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
