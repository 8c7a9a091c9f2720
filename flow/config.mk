LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LOGIC_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = liamash_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/liamash_logic.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/liamash_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair at both timing corners, and report power at the typical one
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
