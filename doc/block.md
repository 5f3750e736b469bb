# The first block

`make block` places and routes a small structural netlist of axtern cells with
OpenROAD-flow-scripts on the sky130hd platform. It shows that the row cells place in unithd rows,
that taps, fill and the VMID strap form whole rows, and that the routed GDS passes DRC and LVS in
sign-off. The netlist (block/axt_block.v) holds two chains of axt_nti_1, one axt_pti_1, one
axt_and2n_1, one axt_or2n_1, one axt_cyc1_1, one axt_park_1, one axt_tiem_1, one axt_conb_1, one
axt_ant_1 on A and one axt_spare_1. The decap axt_decapm_4 goes in as fill. The lane netlist of the
macro (block/lane.v, below) is to take its place; it has not been through the flow yet.

| port | direction | carries | pin |
|---|---|---|---|
| A, B | input | chain inputs, and the AND/NAND's A and B | met2 or met3 at the die edge, placed by io_placement |
| AN, BN | input | complement rails of A and B for axt_and2n_1, and the park cell's A/AN and P/PN | as A and B |
| SLEEP, SLEEPN | input | sleep pair of axt_park_1 | as A and B |
| YA, YB | output | chain outputs | as A and B |
| YP | output | axt_pti_1 of B | as A and B |
| C, CN, D, DN | input | dual-rail inputs of axt_or2n_1 | as A and B |
| Y, YN | output | AND and NAND of axt_and2n_1 | as A and B |
| YO, YON | output | OR and NOR of axt_or2n_1 | as A and B |
| YC, YCN | output | x (+) 1 of A and its complement, from axt_cyc1_1 | as A and B |
| PY, PYN | output | axt_park_1, A/AN awake and B/BN asleep | as A and B |
| TM | output | level 1 from axt_tiem_1 | as A and B |
| HI, LO | output | levels 2 and 0 from axt_conb_1 | as A and B |
| SNY | output | NY of axt_spare_1, whose other outputs stay open | as A and B |
| VDD | power | VPWR and VPB of every cell | met5 stripes |
| VSS | ground | VGND and VNB of every cell | met5 stripes |
| VMID | power | VMID of every cell | one met4 stripe |

VDD and VSS are the platform's net names, and its global connections tie the cell pins to them.

## How it is built

The flow runs from $FLOW_HOME with block/config.mk, and every result, log and report goes to
build/block, which `make block` empties first. config.mk holds only the design, its floorplan and the
router's pass limit, and includes block/axtern.mk for the rest, the same fragment that a user's design
includes (doc/use.md). `make block` prints a line as each ORFS stage finishes, with the stage's log.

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
- The floorplan's dead-logic pass removes an instance that has no signal pin, so the decap cannot be
  placed from the netlist. It is the first master of the fill list instead (AXT_FILL_CELLS), and
  filler_placement puts it in every gap of 4 sites or more. One output of the spare is a block port
  for the same reason, and its other outputs stay open, as a spare's do.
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
- The cell LEFs carry every via1 cut of the cell as an obstruction on the via layer, so that the
  router keeps its own cuts at the via spacing from them (see "Cell via1 cuts" below).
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
| timing script | block/sta.tcl reports both corners on a one-cell design, one stage equals a hand lookup of its Liberty table, and a missing or garbled input stops it | `make test` (tests/test_sta.py) |
| lane netlist | the generator's structure and limits, and each master's pins against its model where one exists | `make test` (tests/test_lane.py) |

tests/test_block.py fails when `make block` has not been run, so CI must run it before `make test`.

## Results

| figure | value |
|---|---|
| die | 60.72 x 57.12 um (3468 um2) |
| core | 49.68 x 46.24 um, 17 rows (2297 um2) |
| cell area | 2198 um2 with the decaps, as the flow's report gives it (96% utilisation), of which the logic, ties, diode, spare and 28 axt_tap_1 take 317 um2 |
| fill | 376 axt_decapm_4, 25 axt_fill_2 and 29 axt_fill_1, so every row is covered |
| VMID | 2 met4 stripes, a via stack on each of the 17 rows under each |
| flow time | 1 min 48 s, of which detailed routing takes 26 s |
| detailed routing | 4 passes, with 14, 9, 9 and 0 violations |
| sign-off routed | 17 of 17 items pass |

Area and utilisation are the last "Design area" line of
build/block/logs/sky130hd/axt_block/base/6_report.log, which `make block` prints. The instance counts
come from `python -m axtern.block check`. The flow time is `time taskset -c 0-3 make block` on an
8-core machine that was running a CI job and two other builds at the time, and the routing figures come
from build/block/logs/sky130hd/axt_block/base/5_2_route.log. The routed figures come from
`taskset -c 0-4 signoff run signoff/axtern.toml --only routed,lef,rebuilt`, run on that block after
`make cells` and `make commit-views` on main with all 14 library cells.

## Cell via1 cuts

Magic writes every shape of a pin's net into its port, on li1, met1 and met2, but no cut. With the
one-path AND/NAND, the tie, decap, antenna and spare cells in the block, `make block` still routed
with 0 violations, and sign-off's routed check failed on KLayout via.1a and via.1a_a at
(34.21, 27.73). There the router had dropped a via1 onto BN of u_and2n (placed at 24.84, 27.20)
half over the cell's own via1 cut (x = 9.235 to 9.385 um, y = 0.475 to 0.625 um in the cell), which
joins the two cuts into one shape that is not a 0.15 um square. Nothing in the LEF told the router
that a cut was there, and the two cuts are on the same net, so no spacing rule applied.

The LEF step (`python -m axtern.cells lef`) now reads the cell's GDS, which Magic writes with the raw
LEF, and adds each via1 cut (GDS 68/44, its subcells' included) to the macro's OBS on the via layer.
The router sees the cell's cuts as blockages and cannot place a cut over one. On the same netlist it
reaches BN through a via1 at cell x = 10.35 um, 0.89 um clear of that cut, and sign-off's routed check
passes every item. The step refuses a missing or unreadable GDS, a GDS without the cell and a cut that
is not a rectangle, and writes no LEF then. The AND/NAND's drawing is unchanged. The obstructions were
added to the AND/NAND (11 cuts), the spare (19), the tie axt_tiem_1 (1) and the decap (1).

In the run of the Results table the lef check passed 42 of 42 items. The obstructions are 11 cuts in
the AND/NAND, 23 in the OR/NOR, 10 in the cycling cell, 8 in the park cell, 19 in the spare and 1 each in
the tie axt_tiem_1 and the decap.

Before this change the same block, with the AND/NAND as drawn before one path per output and all four
spare outputs as ports, passed every routed item (3 passes, 876 devices matched).

## Timing

`make block-timing` runs OpenSTA on the routed block (block/sta.tcl). It reads the Liberty of tt and
ss as two corners, the final netlist, the SPEF that the flow's last step extracts
(6_final.spef) and block/axt_block.sdc, and prints the worst path at each corner to
build/block/timing.log. A missing file or a Tcl error stops it with a non-zero exit.

| corner | worst path | arrival |
|---|---|---|
| tt | A through the four axt_nti_1 of the A chain to YA | 13.674 ns |
| ss | the same | 23.879 ns |

These are from `make block-timing` on the block of the Results table. OpenSTA warns that u_ant (the antenna
diode) in the SPEF is not found. The flow writes 6_final.v without the masters that OpenROAD's
find_physical_only_masters returns, and axt_ant_1 is one of them, so the diode's pin load is missing
from net A in the report. The paths are timed against the SDC's virtual clock of 10 ns, which is
only there to time the ports, so the negative slack it reports is no claim about the block. Liberty
holds each arc's worst level pair, so the figures are pessimistic for binary steps. TM is the one
unconstrained endpoint, because the tie has no arc. tests/test_sta.py holds one stage of the script's
report to a bilinear lookup of the Liberty table by hand: axt_nti_1 rising into 7 fF at an input slew
of 0.2 ns at tt gives 2.199 ns in both, against 0.874 ns for the falling table, so a swapped edge or
axis would show.

## Lane netlist

block/lane.v is the macro's lane netlist as the block's top, written by `python -m axtern.lane --lanes 8
--spares 2 --decaps 4 --tie-park 0 --out block/lane.v`. Its module is axt_block, so `make block
BLOCK_NETLIST=block/lane.v` runs it with the same config.mk, SDC and sign-off paths.

| port | direction | carries |
|---|---|---|
| K, KN | input | scale factor, shared by every lane |
| X[7:0], XN[7:0] | input | one trit for each lane |
| SLEEP, SLEEPN | input | sleep pair, high while the macro sleeps |
| Y[7:0], YN[7:0] | output | Y = K (x) X mod 3 for each lane |

- One axt_park_1 parks K/KN, and one more each lane parks X/XN. Every mul3 input comes from a park
  output, so no literal sees an unparked input (review finding R3).
- mul3 passes A/AN and reads B/BN through its literals only. The parked X goes to A/AN, and the parked
  K goes to B/BN of every lane, so K sees gate load and no pass path (R16).
- Two axt_spare_1, four axt_decapm_4, and one axt_ant_1 on each of SLEEP and SLEEPN, the only ports
  that reach gates and no diffusion. Taps and fill come from the flow's own scripts as in the first
  block.
- One axt_conb_1 ties PARK to level 0 (LO) and PARKN to level 2 (HI), the park level of least sleep
  power in study S4 (doc/parking.md). The macro itself, axt8 from the tiler, keeps PARK/PARKN as a port,
  because `axtern.leak` refuses a macro whose park level is tied inside. The spares tie their own
  inputs.

The generator checks every master's pins against its Verilog model in cells/ where one exists, and
names the masters it could not check. Those are now axt_spare_1, axt_decapm_4 and axt_ant_1, whose
pin names are taken from the architecture's cell table. `make block` on the lane netlist has not been
run.

### Lane truth bench

`python -m axtern.lane_truth --corner ss` runs one lane as a netlist of extracted cells: two
axt_park_1 (K and X) and axt_mul3_1 from build/extracted, joined by port name as block/lane.v joins
them. It takes every K, X and park level, awake and asleep (54 vectors), enters each output from both
other levels, and judges the settled levels against the evaluator (the park network feeding the mul3
network) and against the cells' own Verilog models joined the same way. It uses the deck, reading and
figures of the cell truth bench (doc/truth.md), so vectors_wrong, swing_err_pct and static_ua mean the
same there. One deck of all 108 lane copies did not finish within ngspice's 900 s, so the bench runs
the vectors in decks of six, one after the other.

mul3 had no layout when these runs were made, so its schematic netlist (scripts/netlist.sh axt_mul3_1)
stood in for the extracted cell, beside the extracted park cells. Each run took 7 to 9 minutes on one core.

| corner | vectors_wrong | swing_err_pct | static_ua |
|---|---|---|---|
| tt | 0 | 1.7e-5 | 0.257 |
| ss | 0 | 1.3e-4 | 0.111 |

With axt_mul3_1 drawn, the same command on its extraction (build/extracted/axt_mul3_1.spice) took
10 min 49 s a corner, tt and ss side by side on two cores:

| corner | vectors_wrong | swing_err_pct | static_ua |
|---|---|---|---|
| tt | 0 | 5.6e-5 | 0.145 |
| ss | 0 | 1.25e-4 | 0.0687 |

The bench now accepts a cell without VPB and VNB, since a cell with taps of its own has no body pins.

mul3 reads the NTI of its passed input as well as passing it, so the parked X drives both a literal
and a pass pair, the arrangement of review finding R15. Every vector settles right from both other
levels at both corners, with no layout parasitics on mul3.

An earlier run with axt_and2n_1 standing in for mul3 showed that the bench catches R15 through the
park cell. With the AND/NAND that still had two paths to Y at (0, 2), K = 2 and X = 1 entered from 0
held the parked X under the NTI's switching point at every park level (3 wrong at tt and ss, static_ua
99.7 and 52.0). With the one-path AND/NAND the same run at ss gave 0 wrong.

### Input drive

The lane's inputs reach pass devices through the park cell, so whatever drives X, XN, K and KN drives
the mul3 output through two transmission pairs in series. The integrator must drive them from
restoring outputs. The benches that judge these paths drive them from ideal sources with no series
resistance: the truth bench wires each input to the supply of its level, and the chain bench drives
its first cell with piecewise-linear voltage sources. A driver's own output resistance adds to the
pairs' and slows every edge, above all the edges onto VMID.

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
- Only via1 cuts are written as obstructions. The cells also draw mcon cuts (85 in the AND/NAND)
  under met1 that the router could meet when it reaches an li1 pin, and none of the cells draws via2.
  No mcon overlap has been seen in this block.
- Antennas are judged only by OpenROAD's check_antennas in the route step (0 net and 0 pin
  violations), on the gate areas that the cell LEFs state. Sign-off's routed check does not judge them.
- No metal fill is inserted (USE_FILL stays off), and sign-off's routed check does not judge density.
- The SDC times the ports against a virtual clock only. Nothing in the flow repairs timing, and no
  timing figure of this block is claimed.
- The netlist is a test of the rows, not the lane of the macro.
