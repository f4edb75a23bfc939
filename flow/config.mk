# sar_cal on sky130hd
export DESIGN_NAME = sar_cal
export PLATFORM = sky130hd

export SAR_CAL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(SAR_CAL_FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_CAL_FLOW_DIR)/constraint.sdc

# The stock cts.tcl unsets SDC_FILE, so POST_CTS_TCL reads the path from here.
export SAR_CAL_SDC = $(SAR_CAL_FLOW_DIR)/constraint.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_CAL_FLOW_DIR)/post_cts.tcl

# slack report for each corner
export POST_FINAL_REPORT_TCL = $(SAR_CAL_FLOW_DIR)/corner_slack.tcl

# conb_1 padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(SAR_CAL_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SAR_CAL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(SAR_CAL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SAR_CAL_FLOW_DIR)/padding.tcl
