# BHARS controller flow configuration

export DESIGN_NAME = bhars_ctrl
export DESIGN_NICKNAME = bhars_ctrl
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bhars_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/bhars_ctrl.sdc
export PROJECT_SDC = $(SDC_FILE)
export LAYER_PARASITICS_FILE = $(PROJECT_ROOT)/flow/stage.tcl

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Low-voltage mode, timed after routing by scripts/flow.sh only
export LOW_VOLTAGE_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v28.lib

# Floorplan
# A tall, narrow block that sits at the macro's left edge, its height that of
# the array and its periphery
export DIE_AREA = 0 0 36 100
export CORE_AREA = 2.76 2.72 33.12 97.92
export PLACE_DENSITY = 0.45
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl

# Repair and routing
# Port buffers are plain buffers. The default choice was a delay buffer, which
# the footprint rule then kept from being upsized on the array loads.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7

# Array enable drivers, upsized after placement for the low-voltage mode
export POST_RESIZE_TCL = $(PROJECT_ROOT)/flow/enables.tcl

# Build the clock tree on the latch gate net alone
# Traced from clk, the tree also ran through the precharge and word line gates,
# and latency balancing put up to ten delay buffers between pre_n and the word
# line gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets open
