# Sequencer flow configuration

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/thermometer_decoder.sv \
                       $(PROJECT_ROOT)/rtl/correction_cell.sv \
                       $(PROJECT_ROOT)/rtl/correction.sv \
                       $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Timing corners
# The slow and fast views bracket the macro's supply (1.62 to 1.98 V) and temperature (-40 to 85 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the clock tree
# The tree's own repair step runs before the SDC's clock latencies are known, so it is skipped
# and the SDC is sourced again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL  = $(PROJECT_ROOT)/flow/post_cts.tcl
