BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR  := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = core
export DESIGN_NICKNAME = core
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/core.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# the library, with its layout as now drawn
export ADDITIONAL_LEFS = $(wildcard $(ROOT_DIR)/lef/*.lef)
export ADDITIONAL_LIBS = $(ROOT_DIR)/lib/wisp_rail__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(ROOT_DIR)/build/gds/*.gds)

# floorplan wide enough for two straps of the platform's met4 and met5 grid; at a density of
# 0.40 the input pins of neighbouring cells crowd the detailed router for many iterations
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.30

# the resizer would otherwise pick a delay cell as the port buffer
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export OR_SEED   = 1
export NUM_CORES := $(shell nproc)
