# From the project root, after make logic: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_FOLDER)))
KIT_LIBERTY := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = conversion_control
export PLATFORM = ihp-sg13g2

# The flow routes the project's one synthesis (make logic), whose gate netlist the power and wake
# benches simulate, and skips its own.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/conversion_control.v
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16
# The repair after the tree runs in post_cts.tcl, once clk_out has joined the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(FLOW_FOLDER)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl

# repair
export SETUP_SLACK_MARGIN = 0.03
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export OR_SEED = 7
