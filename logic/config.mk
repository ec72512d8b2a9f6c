export DESIGN_NAME = pa_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/clear_sync.sv $(PROJECT_ROOT)/rtl/pa_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/logic/pa_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# The stock grid needs a core of about 55 um for its TopMetal1 straps, inside a 17.5 um ring margin.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(PROJECT_ROOT)/logic/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(PROJECT_ROOT)/logic/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
