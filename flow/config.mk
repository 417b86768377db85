# tk_ctrl on the stock ORFS flow, sky130hd

CTRL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tk_ctrl
export DESIGN_NICKNAME = tk_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_ROOT)/flow/ctrl.sdc

# slow at the lowest vdig, fast at the highest (specification: vdig 1.6 to 1.95 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Eight cells: the die is set by the power grid, whose met4 and met5 straps lie 27 um apart.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3
