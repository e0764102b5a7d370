# Sensor logic on IHP SG13G2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# Design
export DESIGN_NAME = wt_digital
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/wt_readout_pkg.sv $(FLOW_DIR)/../rtl/wt_ratio.sv \
    $(FLOW_DIR)/../rtl/wt_convert.sv $(FLOW_DIR)/../rtl/wt_thermal.sv $(FLOW_DIR)/../rtl/wt_digital.sv
export SDC_FILE = $(FLOW_DIR)/wt_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# Run
export NUM_CORES = 2
export OR_SEED = 1

# Corners repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Clock tree
# The kit's Liberty allows a fanout of 8, and the clock nets are held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# run.py writes its own tracks and layer adjustment into the work folder,
# since the platform's tracks miss the cell grid.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
