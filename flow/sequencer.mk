# ---------------------------------------------------------------------------
# sequencer.mk   stock OpenROAD flow settings for the sequencer
# ---------------------------------------------------------------------------
export DESIGN_NAME        = viomonitor_sequencer
export DESIGN_NICKNAME    = viomonitor_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The flow repairs at the slowest and fastest library of VDDD's range, and
# the timing script then judges each corner on its own.
KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
