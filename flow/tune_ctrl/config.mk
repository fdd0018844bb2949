# ------------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings for tune_ctrl
# ------------------------------------------------------------------------
# PROJECT_ROOT is given by tools/flow_bench.py.

# ---------------------------------------------------------------- design
export DESIGN_NAME        = tune_ctrl
export DESIGN_NICKNAME    = tune_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tune_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/tune_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Slow is the macro's ss corner at 1.62 V and -40 C, fast its ff corner at
# 1.98 V and 105 C, each taken at the nearest Liberty of the kit.
SKY130_HD_LIB             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
