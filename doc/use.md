# Using axtern cells in a design

A design of axtern cells is a structural Verilog netlist, placed and routed by
OpenROAD-flow-scripts (ORFS) on the sky130hd platform. Yosys cannot map ternary logic, so the netlist
instantiates the cells by name and the flow only copies it. The design's config.mk includes
block/axtern.mk, which points ORFS at the axtern views and turns off every step that would bring in a
kit cell. The project's own block (doc/block.md) is built the same way.

Before the first run, the axtern tree must hold its views:

    make cells        # GDS in build/gds, Liberty in build/lib; the committed lef/ and lib/ are used
    make datasheet    # optional, the cell pages in build/datasheet (committed in doc/cells)

The cells, their pins, areas and figures are listed in doc/cells/index.md.

## What the fragment sets

| variable | value | why |
|---|---|---|
| PLATFORM | sky130hd | axtern cells sit in unithd rows |
| ADDITIONAL_LEFS | every lef/*.lef | |
| ADDITIONAL_LIBS | AXTERN_LIBS, by default lib/axtern__tt_025C_1v80.lib | set AXTERN_LIBS before the include for another corner |
| ADDITIONAL_GDS | every build/gds/*.gds | layouts are built, not committed |
| FILL_CELLS, AXT_FILL_CELLS | axt_fill_1 axt_fill_2 | fill must carry the VMID strap |
| TAPCELL_TCL | block/tapcell.tcl | axt_tap_1 every 14 um |
| POST_SYNTH_TCL | block/dont_touch.tcl | every net is dont_touch |
| POST_PDN_TCL | block/vmid.tcl | VMID net and met4 stripes |
| PRE_GLOBAL_ROUTE_TCL | block/fill_rows.tcl | fill before routing, then the strap check |
| POST_FILLCELL_TCL | block/check_rows.tcl | the strap check again after the platform's fill |
| SKIP_* repairs, REMOVE_ABC_BUFFERS, DONT_BUFFER_PORTS | 1 | no kit buffer, tie or antenna diode |
| GPL_TIMING_DRIVEN | 0 | kept off with the repairs, since nothing in the flow may resize |

The design's own config.mk still sets DESIGN_NAME, SYNTH_NETLIST_FILES, SDC_FILE, DIE_AREA, CORE_AREA
and PLACE_DENSITY. Note that the fragment uses POST_SYNTH_TCL, POST_PDN_TCL, PRE_GLOBAL_ROUTE_TCL and
POST_FILLCELL_TCL. A design that needs its own hook at one of these points must source the axtern script
from its own one.

## An example

We place a trit decoder with one NTI, one PTI and a VMID tie. The design folder holds three files.

trit_decode.v:

    module trit_decode (A, IS0, NOT2, TM);
      input A;
      output IS0;
      output NOT2;
      output TM;

      axt_nti_1 u_is0 (.A(A), .Y(IS0));
      axt_pti_1 u_not2 (.A(A), .Y(NOT2));
      axt_tiem_1 u_tie (.TM(TM));
    endmodule

trit_decode.sdc:

    create_clock -name vclk -period 20
    set_input_delay 2 -clock vclk [all_inputs]
    set_output_delay 2 -clock vclk [all_outputs]
    set_load 0.005 [all_outputs]

The Liberty tables hold for cells driven by straight ramps. OpenSTA underrates a stage whose input is
driven by a cell that passes an input to its output (axt_and2n_1, axt_or2n_1, axt_park_1), above all on
steps to level 1 (doc/characterisation.md), so such a stage must be timed by simulation.

config.mk, with AXTERN_HOME set to the axtern tree:

    DESIGN_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
    AXTERN_HOME := /path/to/axtern

    export DESIGN_NAME     = trit_decode
    export DESIGN_NICKNAME = trit_decode
    export SYNTH_NETLIST_FILES = $(DESIGN_HOME)/trit_decode.v
    export SDC_FILE            = $(DESIGN_HOME)/trit_decode.sdc

    include $(AXTERN_HOME)/block/axtern.mk

    export DIE_AREA      = 0 0 40.48 48.96
    export CORE_AREA     = 5.52 5.44 34.96 43.52
    export PLACE_DENSITY = 0.30

The flow runs from ORFS's own folder:

    make -C $FLOW_HOME DESIGN_CONFIG=/path/to/design/config.mk WORK_HOME=/path/to/design/work
    build/venv/bin/python -m axtern.block check /path/to/design/work/results/sky130hd/trit_decode/base/6_final.odb

The second command, run from the axtern tree, confirms that every instance is an axtern cell, every
VMID pin is on the VMID net and every signal net is dont_touch. This example was placed and routed with
the fragment on the project's machine, and the check passed. It has not been through sign-off's DRC and
LVS, which only the project's own block gets in CI.

## Floorplan limits

- Core width and height must be whole sites (0.46 um) and rows (2.72 um).
- The platform's power grid needs a core at least about 29 um high for its met5 straps. A 27.2 um core
  stops pdngen with PDN-0185.
- VMID gets one met4 stripe in each gap between the platform's met4 stripes, so a core narrow enough to
  have no gap has no VMID feed, and vmid.tcl stops the flow.

## Supplies

| pin | level | connects |
|---|---|---|
| VDD (VPWR, VPB) | 2 | the platform's VDD grid |
| VSS (VGND, VNB) | 0 | the platform's VSS grid |
| VMID | 1 | the VMID met4 stripes and the met2 strap in each row |

VMID must never be above VPWR, so VPWR comes up first and the VMID supply is enabled from VPWR good
(doc/block.md). For simulation, verilog/CELL.pp.v carries the supply pins and verilog/CELL.blackbox.v is
an empty module with them under USE_POWER_PINS. A powered model expects VPWR at 1'b1, VGND at 1'b0 and
VMID at 1'bx (level 1). With any other supply value its outputs are 1'bz, because 1'bx already stands for
level 1.
