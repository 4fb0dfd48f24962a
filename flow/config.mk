# Sequencer through the stock flow

export DESIGN_NAME = khaviq_seq
export DESIGN_NICKNAME = khaviq_seq
export PLATFORM = sky130hd

# Sources, read from the tree at run time
export KHAVIQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(KHAVIQ_FLOW_DIR)/../rtl/khaviq_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KHAVIQ_FLOW_DIR)/khaviq_seq.sdc

# SDC_FILE is unset by the clock tree step, so the hook finds it under this name
export KHAVIQ_SDC = $(SDC_FILE)

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Corners for the power report
export TYPICAL_LIB_FILE = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export LEAKAGE_LIB_FILE = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# Hooks
export POST_CTS_TCL = $(KHAVIQ_FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(KHAVIQ_FLOW_DIR)/final_report.tcl
