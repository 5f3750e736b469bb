# The first block

`make block` places and routes a small structural netlist of axtern cells with
OpenROAD-flow-scripts on the sky130hd platform. It shows that the row cells place in unithd rows,
that taps, fill and the VMID strap form whole rows, and that the routed GDS passes DRC and LVS in
sign-off. The netlist (block/axt_block.v) holds two chains of axt_nti_1, one axt_pti_1, one
axt_and2n_1, one axt_or2n_1, one axt_cyc1_1 and one axt_tiem_1. The lane netlist of the macro takes its
place once axt_mul3_1 exists.

| port | direction | carries | pin |
|---|---|---|---|
| A, B | input | chain inputs, and the AND/NAND's A and B | met2 or met3 at the die edge, placed by io_placement |
| AN, BN | input | complement rails of A and B for axt_and2n_1 | as A and B |
| YA, YB | output | chain outputs | as A and B |
| YP | output | axt_pti_1 of B | as A and B |
| C, CN, D, DN | input | dual-rail inputs of axt_or2n_1 | as A and B |
| Y, YN | output | AND and NAND of axt_and2n_1 | as A and B |
| YO, YON | output | OR and NOR of axt_or2n_1 | as A and B |
| YC, YCN | output | x (+) 1 of A and its complement, from axt_cyc1_1 | as A and B |
| TM | output | level 1 from axt_tiem_1 | as A and B |
| VDD | power | VPWR and VPB of every cell | met5 stripes |
| VSS | ground | VGND and VNB of every cell | met5 stripes |
| VMID | power | VMID of every cell | one met4 stripe |

VDD and VSS are the platform's net names, and its global connections tie the cell pins to them.

## How it is built

The flow runs from $FLOW_HOME with block/config.mk, and every result, log and report goes to
build/block, which `make block` empties first.

- The netlist goes in through SYNTH_NETLIST_FILES, so Yosys only copies it. The views are the committed
  lef/*.lef, the typical Liberty lib/axtern__tt_025C_1v80.lib and the GDS from `make cells`. The flow
  stops with an error when the Liberty or the GDS is missing.
- Every signal net is dont_touch (block/dont_touch.tcl), and port buffering, timing repair, tie repair and
  antenna repair are off, so no kit buffer or diode can enter a net. The instances are not dont_touch,
  because global_connect skips such an instance and leaves its supply pins open.
- The platform sets TAP_CELL_NAME after the design's config.mk (review finding R10), so block/tapcell.tcl
  calls tapcell with axt_tap_1 directly, at the platform's distance of 14 um.
- VDD and VSS get the platform's met1 followpins and met4 and met5 stripes. pdngen draws nothing for a
  third net (OpenROAD issue 2349), so block/vmid.tcl runs after it and draws VMID itself.
- Fill goes in before global routing (block/fill_rows.tcl), not after detailed routing as the platform
  does it. The router must see the strap in every gap, because fill placed after routing closes the
  strap over met2 wires laid across the gaps. A run with the platform's order showed this as VMID
  shorted to A, B and YA in sign-off's LVS, and met2.2 errors beside the strap.
- axt_or2n_1 has inputs of its own (C, CN, D and DN). In three runs with A, AN, B and BN shared and
  one with its own inputs, the router reached an input of the cell on met1 where the cell's met2
  tracks left no room for a via, and ran that met1 across the next rail. DRT reported a short with
  VDD or VSS, and sign-off's LVS the port shorted to vdd or vss. The cell now brings AN out on met2 to
  its right edge, and with its own inputs the block routes clean. We did not rerun with the inputs
  shared. Setting MIN_ROUTING_LAYER to met2 instead left 26 violations after eight passes, and we
  dropped it.
- No step takes a random seed. Two runs gave the same routed database (the sha1 that ORFS prints for
  each step in build/block.log).

## VMID

block/vmid.tcl connects every VMID pin to a special net VMID and draws one met4 stripe, 1.6 um wide,
in each gap between the platform's met4 stripes. On every row the stripe drops onto the strap centre
(1.36 um above the row edge) through a stack of two via2 (M2M3_PR_R, whose met2 pad is exactly the
0.28 um strap) and two via3 (M3M4_PR), 0.6 um apart, on a 1.0 x 0.5 um met3 pad, since met3 needs
0.24 um2. The first stripe carries the block pin VMID.

The strap has to be whole for this to feed every cell. block/straps.tcl refuses, with an error that
stops the flow:

- a row that does not span the core, or a row cut into pieces;
- a placed instance on a row whose master has no met2 VMID shape across its full width over the strap
  band (y = 1.22 to 1.50 um), such as any kit cell;
- after fill, any stretch of a row that no cell covers.

The first two are checked before the stripes are drawn, and all three after fill and again after the
platform's own fill step.

## Checks

| check | what it does | command |
|---|---|---|
| masters, VMID and nets | every instance of the final database is an axtern cell, none is sky130_fd_sc_hd, there is at least one axt_tap_1, every VMID pin is on the VMID net, VMID has a power pin, and every signal net is dont_touch | `build/venv/bin/python -m axtern.block check` |
| straps and stripes | floorplan cases with a kit tap in a row, a cut row, rows with gaps, kit fill, axtern fill and no supply stripes | `make test` (tests/test_block.py) |
| routed | the block uses every row cell as now drawn, and its GDS passes DRC (KLayout and Magic) and LVS | `signoff run signoff/axtern.toml --only routed` |

tests/test_block.py fails when `make block` has not been run, so CI must run it before `make test`.

## Results

| figure | value |
|---|---|
| die | 60.72 x 57.12 um (3468 um2) |
| core | 49.68 x 46.24 um, 17 rows (2297 um2) |
| cell area without fill | 140 um2 (6 axt_nti_1, 1 axt_pti_1, 1 axt_and2n_1 of 36.285 um2, 1 axt_tiem_1 and 28 axt_tap_1), as the flow's report gives it |
| utilisation | 6% |
| fill | 846 axt_fill_2 and 32 axt_fill_1, so every row is covered |
| VMID | 2 met4 stripes, a via stack on each of the 17 rows under each |
| flow time | 1 min 2 s on 2 cores, of which the steps that ORFS times take 20 s |
| detailed routing | 4 passes, with 9, 2, 1 and 0 violations |
| sign-off routed | every item passes: 7 cells used as drawn, LVS with 42 devices matched, no DRC violation in KLayout or Magic |

Area and utilisation are the last "Design area" line of
build/block/logs/sky130hd/axt_block/base/6_report.log, which `make block` prints. The instance counts
come from `python -m axtern.block check`. The flow time is `time taskset -c 6,7 make block` on an
8-core machine with a load average near 9 from other jobs, and the step times are the table at the end
of build/block.log. The routed figures come from `signoff run signoff/axtern.toml --only routed`.

These figures come from a run on the committed lib/axtern__tt_025C_1v80.lib. The flow time moves
with the machine's load, and earlier runs on a stand-in Liberty took up to 1 min 58 s.

## Power sequencing

VMID must never be above VPWR. Every hvt pull-up whose source sits on VMID is a p+ junction in the
n-well, which is tied to VPWR, so VMID up while VPWR is down forward-biases it (review finding R4
measured 52 uA at 25 C and 337 uA at 100 C for one 2 um device, milliamps for a macro and a latch-up
trigger). VPWR comes up first, and the VMID supply is enabled from VPWR good. At power-down VMID goes
first. The block has no circuit of its own that enforces this, so whoever feeds the VMID pin must.

## Limits

- axt_and2n_1 has been routed only in this sparse block. The router reaches its pins on the met1 lanes
  of the n-row (y = 0.49 to 0.63 um) and p-row (1.745 to 2.225 um), through a via1 or on met1 out of
  the cell's ends. The cell keeps met2 of its own that a denser block may find in the way. nbn and pb
  run at y = 0.88 to 1.02 and 1.70 to 1.84 um beside the strap along most of the cell, and BN runs at
  0.48 to 0.62 um from x = 6.8 to 10.0 um.
- The detailed router cleared the block in 4 passes (pass counts from
  logs/sky130hd/axt_block/base/5_2_route.log). The earlier drawing had met2 over every pin lane and left
  4 shorts after 20 passes. With only the obstruction met2 removed from its LEF, the same run cleared
  in 7 passes, which is how the cause was confirmed.
- Antennas are judged only by OpenROAD's check_antennas in the route step (0 net and 0 pin
  violations), on the gate areas that the cell LEFs state. Sign-off's routed check does not judge them.
- No metal fill is inserted (USE_FILL stays off), and sign-off's routed check does not judge density.
- The SDC times the ports against a virtual clock only. Nothing in the flow repairs timing, and no
  timing figure of this block is claimed.
- The netlist is a test of the rows, not the lane of the macro.
