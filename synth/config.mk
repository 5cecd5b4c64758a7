export DESIGN_NAME     = sadtrim_logic
export DESIGN_NICKNAME = sadtrim_logic
export PLATFORM        = sky130hd

SYNTH_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(SYNTH_DIR)/../rtl/sadtrim_logic.sv
export SDC_FILE      = $(SYNTH_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
