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

# The retiming latches' hold comes from the register's clock tree, built of delay buffers, so the
# outputs launch well after the latches' slaves have closed. The repair steps are off so that a
# shortfall shows in the hold slack rather than as delay gates on the outputs.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkdlybuf4s50_1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# The ports reach the register and the latches on the macro, so they get no buffers, which
# would only add transistors to every whole-circuit run.
export DONT_BUFFER_PORTS = 1

export OR_SEED = 7
