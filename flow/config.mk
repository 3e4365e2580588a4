PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = coqslope_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/coqslope_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/coqslope_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's target from the SDC only where the period is a literal,
# so it is given here, in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CORNERS
# The flow repairs at both ends. At 1.60 V the cold ss library is slower than
# the hot one, and cold ff at 1.95 V left the least hold slack of the ff
# libraries tried.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
