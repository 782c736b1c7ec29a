# Output logic through the stock flow on sky130hd

LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_ROOT := $(patsubst %/,%,$(dir $(LOGIC_FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = output_logic
export DESIGN_NICKNAME = output_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/output_logic.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# Arithmetic for the 10 ns done-to-clk window. The platform maps adders onto full-adder cells,
# which ripple, so ABC gets them instead. With the hierarchy kept, the resizer can also swap the
# multiplier and adder for faster architectures.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair after the tree
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl
export LOGIC_SDC = $(LOGIC_FLOW_DIR)/constraint.sdc
