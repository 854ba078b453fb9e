# ============================================================================
# config.mk  OpenROAD flow setup of the March C- sequencer
# ============================================================================

export DESIGN_NAME        = march_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/march_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The slow view is the cold one because the longest path is about 13% slower
# at -40 C than at 100 C at 1.60 V. No view above 1.95 V exists for the fast one.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 40
# The platform's last met4 strap lies 95 um from the core's left edge and
# ends past its right edge. At a 1 um margin its via stack came within
# 0.8 um of the die's edge, where the met3 pins end 1 um in, and the
# detailed router took 31 passes to clear four met3 spacing errors there.
# At 3 um it is 2.9 um from the edge.
export CORE_MARGIN        = 3
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
