# jampll_ctrl on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = jampll_ctrl
export DESIGN_NICKNAME = jampll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RTL_DIR)/jampll_pkg.sv $(RTL_DIR)/jampll_sync.sv $(RTL_DIR)/jampll_rstsync.sv \
                       $(RTL_DIR)/jampll_handshake.sv $(RTL_DIR)/jampll_regs.sv $(RTL_DIR)/jampll_lockdet.sv \
                       $(RTL_DIR)/jampll_refloss.sv $(RTL_DIR)/jampll_seq.sv $(RTL_DIR)/jampll_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SystemVerilog through read_slang
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Repair and report at both library corners. The kit has no 1.71 V or 1.89 V library: slow is the
# 1.60 V one, at -40 C because it is slower than 100 C at that supply, and fast is 1.95 V at -40 C.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export TNS_END_PERCENT  = 100
