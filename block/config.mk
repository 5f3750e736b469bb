AXT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = axt_block
export DESIGN_NICKNAME = axt_block

# DESIGN
BLOCK_NETLIST ?= $(AXT_ROOT)/block/axt_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE            = $(AXT_ROOT)/block/axt_block.sdc

# AXTERN VIEWS, TAPS, FILL, VMID AND NO REPAIRS
BLOCK_LIBS ?= $(AXT_ROOT)/lib/axtern__tt_025C_1v80.lib
AXTERN_LIBS = $(BLOCK_LIBS)
include $(AXT_ROOT)/block/axtern.mk

# FLOORPLAN
export DIE_AREA  = 0 0 60.72 57.12
export CORE_AREA = 5.52 5.44 55.2 51.68
export PLACE_DENSITY = 0.30

# ROUTING
# The router stops after 20 passes rather than 64, so that a block it cannot clear fails sign-off
# inside the CI budget. With axt_and2n_1 in the rows it was still at 4 shorts after 54 passes.
export DETAILED_ROUTE_END_ITERATION = 20
