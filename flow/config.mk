FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = mandl_logic
export DESIGN_NICKNAME = mandl_logic
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/mandl_logic.sv $(PROJECT_DIR)/rtl/mandl_ctrl.sv $(PROJECT_DIR)/rtl/mandl_regs.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/mandl_logic.sdc

# The kit's full-adder cells put about 0.9 ns a bit into the counter's carry at the slow corner,
# and the path from samp through the next count to unit missed 10 ns by 2 ns with them. ABC's own
# carry logic meets it.
export ADDER_MAP_FILE :=

# CORNERS
# The stock flow repairs only the corners that it is given. The kit has no view at 1.71 V or at
# 105 C, so the slow view is at 1.60 V and 100 C and the fast view at 1.95 V and -40 C, both beyond
# the specification's supply range.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
