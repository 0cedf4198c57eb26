# ==========================================================================
# config.mk  OpenROAD flow settings of ninrow_trim
# ==========================================================================
# NINROW_ROOT is set by flow/run.sh.
export DESIGN_NAME            = ninrow_trim
export DESIGN_NICKNAME        = ninrow_trim
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(NINROW_ROOT)/rtl/ninrow_trim.sv
export SDC_FILE               = $(NINROW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

# tie-cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL   = $(NINROW_ROOT)/flow/padding.tcl
export PRE_CTS_TCL            = $(NINROW_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(NINROW_ROOT)/flow/padding.tcl

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
# The flow repairs at both corners. Synthesis keeps the typical Liberty.
SKY130HD_LIB                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.10

# --------------------------------------------------------------------------
# Repair after the clock tree
# --------------------------------------------------------------------------
# The stock repair after CTS runs before the SDC is read with the built
# tree, so it is skipped and done again in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NINROW_ROOT)/flow/post_cts.tcl
export NINROW_SDC             = $(NINROW_ROOT)/flow/constraint.sdc
