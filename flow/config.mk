export DESIGN_NAME = dorac_ctrl
export PLATFORM = sky130hd
export NUM_CORES = 1

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dorac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# slow and fast liberty corners, each repaired by the flow
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40

# The last met4 stripe can land on the core's right edge, where its via stacks crowd met3 pins
# beyond the router's repair, while the first stripe sits 14 um in from the left.
export PLACE_PINS_ARGS = -exclude right:*
export PLACE_DENSITY = 0.60
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
