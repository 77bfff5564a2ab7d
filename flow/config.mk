#-------------------------------------------------------------------------------
# config.mk  ORFS settings of the mode logic
#-------------------------------------------------------------------------------
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

#--- Design --------------------------------------------------------------------
export DESIGN_NAME         = swctl
export PLATFORM            = ihp-sg13g2
export VERILOG_FILES       = $(FLOW_DIR)../rtl/swctl.sv
export SDC_FILE            = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

#--- Corners: the platform's slow and fast Liberty -----------------------------
export CORNERS             = slow fast
export HOLD_SLACK_MARGIN   = 0.05
export SETUP_SLACK_MARGIN  = 0.05

#--- Floorplan -----------------------------------------------------------------
# The core ring takes 16.5 um of the margin on each side; edges on the rows
export DIE_AREA            = 0 0 60.48 60.48
export CORE_AREA           = 17.76 18.90 42.72 41.58
export PLACE_DENSITY       = 0.30

#--- Power grid ----------------------------------------------------------------
export PDN_TCL             = $(FLOW_DIR)pdn.tcl

#--- Routing -------------------------------------------------------------------
# The platform's tracks miss the cells' grid: Metal1 to Metal5 on 0.48 by 0.42
export MAKE_TRACKS         = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL       = $(FLOW_DIR)fastroute.tcl

# No decap cells as fill: ip/swctl.sp leaves physical cells out, so the
# layout holds no capacitance on VDD that the analog benches would miss.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
