# axtern

axtern is a ternary double pass-transistor (TDPL) standard-cell library for sky130A, with its own
physical-only cells, and an 8-lane ternary mod-3 scaling macro built from it. A trit is carried on three
supplies:

| level | supply | Verilog |
|---|---|---|
| 0 | VGND | 1'b0 |
| 1 | VMID, a mid supply | 1'bx |
| 2 | VPWR | 1'b1 |

Verilog models compare levels with `===`. VDD and VMID per corner come from the project's own DC sweeps
and live in tech/levels.toml (doc/levels.md gives each figure with the run that made it). The cells sit in
sky130_fd_sc_hd rows (unithd site, 2.72 um) and carry VMID on a met2 strap through the row centre
(doc/template.md).

## Set-up

The machine needs the sky130A PDK under `$PDK_ROOT`, Magic, netgen, xschem, ngspice, KLayout, Icarus
Verilog, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`. The Makefile makes its own
Python venv in build/venv (pytest and gdstk come from PyPI).

    make all       # rebuilds and characterises every cell, then places and routes the block
    make test      # runs the tests, some of which read what make all built

## Commands

| command | what it does | state |
|---|---|---|
| `make cells CORNERS="tt ss"` | netlists each cell's xschem schematic, draws it with Magic, writes GDS and LEF, extracts it with `signoff extract`, characterises it at each corner into build/lib, and writes Verilog with specify delays from the Liberty file; a line is printed as each cell is drawn, extracted and characterised, with its log | built |
| `make definitions` | writes sign-off's cell list (signoff/axtern.cells.toml) and the README's cell table from the cell definitions | built |
| `make block` | OpenROAD-flow-scripts places and routes block/axt_block.v in sky130hd rows of axtern cells (doc/block.md) | built for a test netlist of every library row cell; the lane netlist block/lane.v waits for an axt_mul3_1 whose outputs the router can reach |
| `make datasheet` | writes a page per cell and an index into build/datasheet, with the literals' DC transfer curves at each corner and a KLayout picture of each layout; `make commit-datasheet` copies them into doc/cells | built |
| `python -m axtern.truth CELL --corner ss` | ngspice on the extracted cell over every input vector, printed beside the evaluator and the Verilog model (doc/truth.md) | built for every cell with logic in the library |
| `python -m axtern.lane --lanes 8 --spares 2 --decaps 4 --tie-park 0 --out block/lane.v` | writes the structural lane netlist, with PARK/PARKN tied to level 0 as the block's top, that `make block BLOCK_NETLIST=block/lane.v` places and routes (doc/block.md) | built; `make block` has not been run on it |
| `python -m axtern.lane_truth --corner ss` | ngspice on one lane of extracted cells (two park cells and mul3) over every K, X and park level, awake and asleep, beside the evaluator and the Verilog models (doc/block.md) | built; run on the extracted mul3 at tt and ss with no wrong vector |
| `make block-timing` | OpenSTA reads the routed block with the Liberty of tt and ss and the flow's SPEF, and reports the worst path at each corner | built |
| `python -m axtern.tile --lanes 8 --spares 2 --out build/axt8` | writes the macro's Verilog (axt8.v) and its SPICE netlist for LVS (axt8.spice) from the lane generator, with PARK/PARKN as a port | netlists built; the Magic drawing (axt8.mag) and its LEF are not |
| `python -m axtern.leak build/axt8 --park 0 --temp 85` | DC operating points of the macro netlist over the raw inputs X and K, asleep and awake, and the current drawn from VPWR, VMID and VGND at the worst sleep point (doc/parking.md) | built; runs on the tiler's axt8.spice over the extracted leaf cells until axt8 is drawn |
| `python -m axtern.macro_truth build/axt8 --corner ss` | DC operating points of the awake macro netlist, every lane over all nine K, X vectors against the evaluator and the 10% swing (doc/macro.md) | built; runs on the tiler's axt8.spice until axt8 is drawn |
| `python -m axtern.levels sweep` | study S1, DC sweeps of the literals at tt, ss, ff, sf and fs, writes tech/levels.toml (doc/levels.md) | built |
| `python -m axtern.levels corners --out FILE [--lib PATTERN]` | writes the sign-off corners with their VMID and Liberty files | built |
| `python -m axtern.sizing study` | study S2, the PTI candidates and their edges (doc/sizing.md) | built |
| `python -m axtern.count axt_and2n_1 --signoff` | transistor count from the xschem netlist | built |
| `python -m axtern.chain --corner ss --temp 25` | every pass input pair of every dual-rail cell driven from another extracted dual-rail cell, two and three deep (doc/chain.md) | built |
| `python -m axtern.fall CELL --corner ss --temp 25` | times every output step of a dual-rail cell from level 2 into VMID +- 10% of VDD (doc/sizing.md) | built, run on the schematic and the extraction of axt_mul3_1 |
| `python benches/conb/pullup.py` | study S2, off-state leakage of the tie pull-up by model and length (doc/sizing.md) | built |
| `python benches/compare/physical.py` | study S5, the kit's decap_4 and diode_2 under the axtern benches' conditions (doc/compare.md) | built |
| `python scripts/cut_tables.py PAPER N OUT` | cuts a truth table from a text copy of a paper into tests/fixtures/ | built |

The sign-off benches run the same modules with `--signoff` on the netlist that sign-off extracts:
`axtern.margin` (literal switching points and margins), `axtern.truth`, `axtern.edge` (the PTI's slow
edge), `axtern.characterise` (the worst-pair arcs and the tap), `axtern.antenna` (the diode's area and
leakage), `axtern.count` and `axtern.leak`. The tie's leakage and the decap run as plain decks
(benches/conb/leak.sp, benches/decap/decap.sp). Bad input to any
command gives a one-line error and a non-zero exit, and writes nothing.

After a change to a layout, a cell or tech/levels.toml, `make commit-views` copies the rebuilt LEF,
Liberty, Verilog, leakage note and sign-off corners into lef/, lib/, verilog/, doc/leakage.md and
signoff/axtern.corners.toml, where they are committed. verilog/ holds three models of each cell: the
functional model with specify delays (CELL.v), a copy with the supply pins VPWR, VGND, VMID, VPB and VNB
(CELL.pp.v), and a blackbox whose supply pins are under USE_POWER_PINS (CELL.blackbox.v). The datasheets
in doc/cells are committed too, after `make commit-datasheet`. Sign-off's rebuilt check holds the committed
copies equal to the ones just built. `make commit-views` also rewrites sign-off's cell list and the cell
table below from the cell definitions.

## Using the cells

A design of the user's own includes block/axtern.mk from its ORFS config.mk, as the project's own block
does. doc/use.md gives the settings and an example design, and doc/cells/index.md lists the cells.

## Levels

VMID is placed low inside the window that the literals' switching points leave, at the worst NTI
switching point plus 10% of VDD plus 40 mV (doc/levels.md):

| corner | VDD (V) | temperature | VMID (V) |
|---|---|---|---|
| tt | 1.80 | 25 C | 0.8048 |
| ss | 1.60 | 100 C | 0.7369 |

The ff, sf and fs corners are recorded in tech/levels.toml and meet every literal margin with a VMID of
their own.

## Power sequencing

VMID must never be above VPWR. A pfet with its source on VMID in an n-well on VPWR is a forward-biased
junction while VPWR is down. VPWR comes up first and VMID is enabled from VPWR good. The power-up bench
(benches/powerup/powerup.sp) ramps VMID before, with and after VPWR and bounds the peak VMID current.

## Cells

Each cell is defined once, in cells/NAME/NAME.toml beside its schematic, symbol, layout script and Verilog
model. The definition gives the cell's kind, its function by the evaluator's name for its network, its
signal pins with their direction, complement partner and Liberty function, and a one-line description
(doc/template.md lists the keys). The Makefile, the evaluator, the characteriser, sign-off's cell list
in signoff/axtern.cells.toml, the datasheets and the table below are all read from the definitions.

<!-- Generated by `make definitions` from cells/*/NAME.toml and lef/ (axtern/cells.py); do not edit. -->

| cell | kind | description | inputs | outputs | sites | library |
|---|---|---|---|---|---|---|
| axt_and2n_1 | logic | Dual-rail ternary AND and NAND of the pairs A/AN and B/BN, Y = min(A, B) and YN = 2 - Y. | A AN B BN | Y YN | 29 | yes |
| axt_ant_1 | antenna | Antenna diode on DIODE with no logic. | DIODE |  | 2 | yes |
| axt_conb_1 | tie | Tie cell that holds HI at level 2 and LO at level 0. |  | HI LO | 4 | yes |
| axt_cyc1_1 | logic | Dual-rail ternary cycling function x (+) 1 of the pair A/AN, and its complement. | A AN | Y YN | 25 | yes |
| axt_decapm_4 | decap | Decoupling capacitance from VMID to VGND and from VPWR to VMID, with no logic. |  |  | 4 | yes |
| axt_fill_1 | fill | Fill with rails, wells and the VMID strap, and no logic. |  |  | 1 | yes |
| axt_fill_2 | fill | Fill with rails, wells and the VMID strap, and no logic. |  |  | 2 | yes |
| axt_mul3_1 | logic | Dual-rail ternary product mod 3 of the pairs A/AN and B/BN, Y = A B mod 3 and YN = 2 - Y. | A AN B BN | Y YN | no LEF | not yet |
| axt_nti_1 | logic | Negative ternary inverter with a binary output, 0 1 2 to 2 0 0. | A | Y | 7 | yes |
| axt_or2n_1 | logic | Dual-rail ternary OR and NOR of the pairs A/AN and B/BN, Y = max(A, B) and YN = 2 - Y. | A AN B BN | Y YN | 41 | yes |
| axt_park_1 | logic | Dual-rail park multiplexer, Y/YN = A/AN while SLEEP is low and P/PN while it is high. | A AN P PN SLEEP SLEEPN | Y YN | 11 | yes |
| axt_pti_1 | logic | Positive ternary inverter with a binary output, 0 1 2 to 2 2 0. | A | Y | 12 | yes |
| axt_spare_1 | logic | Spare NTI, PTI and dual-rail AND with every input tied inside. |  | NY PY Y YN | 58 | yes |
| axt_tap_1 | tap | Well and substrate tap with no logic. |  |  | 1 | yes |
| axt_tiem_1 | tie | Tie cell that holds TM at level 1. |  | TM | 1 | yes |

<!-- End of the generated cell table. -->

A new cell is its folder under cells/, definition included, after which `make definitions` rewrites
sign-off's cell list and this table. A cell whose function is new to the evaluator needs its network in
axtern/tdpl.py first. A cell stays out of the library while its definition holds `library = false`, as
axt_mul3_1 does until the block's router can reach its outputs. Its sign-off benches are added to signoff/axtern.toml as the
cell needs them.

The cells stand in sign-off as follows, and every check not met yet has its row in signoff/pending.

- axt_and2n_1: drawn checks, logic, liberty and truth pass; worst-pair arcs under 'tool:' rows, arcs_and2n
  passes. It has one conducting path per output and 26 transistors against the specification's 16.
- axt_ant_1: drawn checks and liberty pass; stated bench antenna.
- axt_conb_1: drawn checks, logic, liberty and truth pass. The VPWR leakage row at ss 85 C passes and
  catches the fault tie_pullup_svt.
- axt_cyc1_1: drawn checks, liberty, truth and routed pass; logic and arcs under 'tool:' rows (level 1 at
  A = 0), where truth_cyc1 and arcs_cyc1 stand in.
- axt_decapm_4: drawn checks pass; stated bench decap. The block places it as fill.
- axt_fill_1, axt_fill_2: drawn checks pass.
- axt_mul3_1: drawn and routed in 59 sites with its own taps and met3 inside, Magic DRC clean and netgen
  matching its schematic. Its truth, static, chain, arcs and 2 -> 1 edge figures were met on the
  extraction while it was in the library (doc/sizing.md). It is out of the library, because the block's
  router cannot reach its outputs Y and YN, so sign-off runs none of its checks. A/AN is passed and B/BN
  drives literals only.
- axt_nti_1: drawn checks, logic, liberty and truth pass; worst-pair arcs under 'tool:' rows, arcs_nti
  passes.
- axt_or2n_1: drawn checks, logic, liberty, truth and routed pass; worst-pair arcs under 'tool:' rows,
  arcs_or2n passes. It carries its own taps and has no well pins.
- axt_park_1: drawn checks, logic, liberty and truth pass; worst-pair arcs under 'tool:' rows, arcs_park
  passes (doc/park.md).
- axt_pti_1: drawn checks, logic, liberty, truth and the slow-edge row pass; worst-pair arcs under 'tool:'
  rows, arcs_pti passes. It has a diode-stack first stage and two inverters.
- axt_spare_1: drawn checks, logic, liberty and truth pass; placed and routed in the block. It carries its
  own taps, and a conb inside ties every input (doc/spare.md).
- axt_tap_1: drawn checks pass; stated bench static_tap.
- axt_tiem_1: drawn checks pass; truth_tiem stands in for logic.

## Macro

axt8 scales eight trits by one, Y = K (x) X mod 3, with one axt_mul3_1 a lane. Every raw input pair
passes an axt_park_1 ahead of the literals, which holds the park level PARK/PARKN while SLEEP is high.
PARK/PARKN is a port of the macro. It should be tied to level 0, which draws the least sleep power of
the three park levels (doc/parking.md), and the block's top netlist ties it there.

## Open items

Every cell, figure, command and check not built or met yet is listed in signoff/pending, which CI
prints.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine, which this project needs and does
not contain. It is configured in signoff/axtern.toml, which includes the locked signoff/axtern.limits.toml
and the generated signoff/axtern.corners.toml and signoff/axtern.cells.toml.

    signoff run signoff/axtern.toml

Its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means that it is not. CI
(.ci/run) installs what it uses, rebuilds and characterises every cell, places and routes the block, runs
`make test` and then `signoff run` whole, and fails when sign-off fails.
