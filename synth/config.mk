export DESIGN_NAME     = sadtrim_logic
export DESIGN_NICKNAME = sadtrim_logic
export PLATFORM        = sky130hd

SYNTH_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SYNTH_DIR)/../rtl/sadtrim_logic.sv
export SDC_FILE      = $(SYNTH_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# The ports reach the register and the latches on the macro, so they get no buffers, which
# would only add transistors to every whole-circuit run.
export DONT_BUFFER_PORTS = 1

export OR_SEED = 7
