# ORFS design configuration of the logic, run as DESIGN_CONFIG from benches/flow.py

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phaseloop_digital
export DESIGN_NICKNAME = phaseloop_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
	phaseloop_digital.sv phase_control.sv phase_counter.sv phase_channel.sv \
	feedback_divider.sv divider_ring.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The kit's full adders are slow at -40 C and 1.60 V: the word multiply misses
# setup by 0.4 ns with them, and closes in plain gates.
export ADDER_MAP_FILE :=

# repair at both sign-off corners, not at the platform's typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# outputs unbuffered, the output stage under dont_touch (output_stage.tcl)
export BUFFER_PORTS_ARGS = -inputs
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/floorplan.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export PHASELOOP_SDC = $(SDC_FILE)
