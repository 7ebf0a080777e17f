# ---------------------------------------------------------------------------
# config.mk           Sequencer settings for the sky130hd flow
# ---------------------------------------------------------------------------
SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_FLOW)/../rtl/seq.sv
export SDC_FILE           = $(SEQ_FLOW)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45
export PLACE_DENSITY      = 0.4
