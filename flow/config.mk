export DESIGN_NAME = ample_ctrl
export DESIGN_NICKNAME = ample_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ample_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no Liberty at 1.62 V or 1.98 V. The corners take its nearest
# supplies, 1.60 V and 1.95 V, at -40 C, which times slower at 1.60 V and
# faster at 1.95 V than the same supply at 100 C.
export KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leakage is read from the fast Liberty at 100 C, the nearest above the fast
# corner's 70 C. Its 1.95 V is just under that corner's 1.98 V.
export LEAKAGE_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

export HOLD_SLACK_MARGIN = 0.1
