# kavcol logic on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = kavcol_control
export DESIGN_NICKNAME = kavcol
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,kavcol_control.sv kavcol_sar.sv kavcol_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/kavcol.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY_LB_ADDON = 0.2

# List the slow and fast corners, because the stock flow otherwise repairs
# and reports the typical corner alone. Hold is repaired to 0.25 ns so that it
# still holds once the routed parasitics are extracted.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25

# slack by corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
