# HAGRO_ROOT is the project's root, set by the Makefile and by hagro.flow_bench
export DESIGN_NAME = hagro_dsm
export DESIGN_NICKNAME = hagro_dsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(HAGRO_ROOT)/rtl/hagro_dsm.sv
export SDC_FILE = $(HAGRO_ROOT)/flow/hagro_dsm.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The flow repairs the corners it is given, so both extremes are loaded. They are the
# sign-off kit's own slow and fast views for sky130hd.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export NUM_CORES = 1
