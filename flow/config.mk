export DESIGN_NAME = element_control
export DESIGN_NICKNAME = element_control
export PLATFORM = ihp-sg13g2

export CONTROL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(CONTROL_DIR)/../rtl/element_control.sv
export SDC_FILE = $(CONTROL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners from the kit, synthesis at the slow one
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.6

# clock tree, held to the liberty fanout limit of 8 like any other net
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export MAKE_TRACKS = $(CONTROL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROL_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed, two cores
export OR_SEED = 7
export NUM_CORES = 2
