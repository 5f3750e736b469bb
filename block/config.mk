AXT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = axt_block
export DESIGN_NICKNAME = axt_block

# DESIGN
BLOCK_NETLIST ?= $(AXT_ROOT)/block/axt_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE            = $(AXT_ROOT)/block/axt_block.sdc

# AXTERN VIEWS
BLOCK_LIBS ?= $(AXT_ROOT)/lib/axtern__tt_025C_1v80.lib
ifeq ($(wildcard $(BLOCK_LIBS)),)
$(error block: no Liberty at $(BLOCK_LIBS); characterise the cells first)
endif
ifeq ($(wildcard $(AXT_ROOT)/build/gds/*.gds),)
$(error block: no GDS under $(AXT_ROOT)/build/gds; run make views first)
endif
export ADDITIONAL_LEFS = $(sort $(wildcard $(AXT_ROOT)/lef/*.lef))
export ADDITIONAL_LIBS = $(BLOCK_LIBS)
export ADDITIONAL_GDS  = $(sort $(wildcard $(AXT_ROOT)/build/gds/*.gds))

# FLOORPLAN
export DIE_AREA  = 0 0 60.72 57.12
export CORE_AREA = 5.52 5.44 55.2 51.68
export PLACE_DENSITY = 0.30

# TAPS, FILL AND VMID
# ORFS clears FILL_CELLS before global routing, where fill_rows.tcl needs the list.
# The decap goes in as fill, because the floorplan's dead-logic pass removes an instance with no signal pin.
export AXT_FILL_CELLS       = axt_decapm_4 axt_fill_1 axt_fill_2
export FILL_CELLS           = $(AXT_FILL_CELLS)
export TAPCELL_TCL          = $(AXT_ROOT)/block/tapcell.tcl
export POST_SYNTH_TCL       = $(AXT_ROOT)/block/dont_touch.tcl
export POST_PDN_TCL         = $(AXT_ROOT)/block/vmid.tcl
export PRE_GLOBAL_ROUTE_TCL = $(AXT_ROOT)/block/fill_rows.tcl
export POST_FILLCELL_TCL    = $(AXT_ROOT)/block/check_rows.tcl

# NO REPAIRS
# Each of these would add or swap in a kit cell (buffer, tie or diode).
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# ROUTING
# The router stops after 20 passes rather than 64, so that a block it cannot clear fails sign-off
# inside the CI budget. With axt_and2n_1 in the rows it was still at 4 shorts after 54 passes.
export DETAILED_ROUTE_END_ITERATION = 20
