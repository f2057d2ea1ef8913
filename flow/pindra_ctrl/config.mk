# pindra_ctrl on sky130_fd_sc_hd, run by scripts/sar_flow.py, which sets PINDRA_ROOT

export DESIGN_NAME = pindra_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PINDRA_ROOT)/rtl/pindra_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PINDRA_ROOT)/flow/pindra_ctrl/constraint.sdc

# The slow corner is cold because these cells are slower at -40 C than at 100 C at 1.6 V,
# and the fast corner is hot for the same reason.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# Timing repair after the tree runs from POST_CTS_TCL instead, once the SDC is read again
# with the built tree. SDC_FILE is unset by then, so the path travels as PINDRA_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export PINDRA_SDC             = $(SDC_FILE)
export POST_CTS_TCL           = $(PINDRA_ROOT)/flow/pindra_ctrl/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export SKIP_LAST_GASP = 1
