# ============================================================================
# config.mk    stock ORFS flow of the SAR logic on sky130hd
# ============================================================================
# DULSAR_ROOT is set by benches/sar_flow.py to the project's root.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------- design
export DESIGN_NAME          = sar
export DESIGN_NICKNAME      = sar
export PLATFORM             = sky130hd
export VERILOG_FILES        = $(DULSAR_ROOT)/rtl/sar.sv
export VERILOG_INCLUDE_DIRS = $(DULSAR_ROOT)/rtl
export SDC_FILE             = $(DULSAR_ROOT)/flow/sar.sdc
export SYNTH_HDL_FRONTEND   = slang

# ----------------------------------------------------------------- corners
# Slow is the analog slow_cold corner's library. Fast is the fastest that
# the kit serves, so hold is judged where the cells are quickest.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------- floorplan
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5

# ----------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(DULSAR_ROOT)/flow/corners.tcl
