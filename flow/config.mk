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

# pins on the south edge, toward the analog cell
export IO_CONSTRAINTS = $(SAR_CAL_FLOW_DIR)/io_pins.tcl

# cells that the kit's own rules refuse
# Magic's full rules find licon.8a in clkdlybuf4s15 and a2111oi_0, and the KLayout deck finds npc.2
# inside o2bb2ai_1 and fa_1, so the flow does without them and maps no adders.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__a2111oi_4 \
    sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__o2bb2ai_2 sky130_fd_sc_hd__o2bb2ai_4 \
    sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__fa_4
export ADDER_MAP_FILE =
