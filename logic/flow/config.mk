# Sequencer flow configuration

# design
export DESIGN_NAME = kiskadee_screen
export DESIGN_NICKNAME = kiskadee_screen
export PLATFORM = sky130hd
export LOGIC_FLOW_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(LOGIC_FLOW_DIR)../kiskadee_screen.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# adders as plain gates: the map file's half-adder ripple missed the slow corner on the pause count
export ADDER_MAP_FILE :=

# slow and fast corners, each repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100

# two threads, to share the machine
export NUM_CORES = 2
