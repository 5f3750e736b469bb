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
| `make block` | OpenROAD-flow-scripts places and routes block/axt_block.v in sky130hd rows of axtern cells (doc/block.md) | built for a test netlist of every row cell; the lane netlist block/lane.v has not been through the flow |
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
copies equal to the ones just built. The cell list is kept once, in signoff/axtern.toml ([library]
cells), so adding a cell is its folder under cells/ and one entry there.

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

| cell | function | sites | state |
|---|---|---|---|
| axt_tap_1 | well and substrate tap | 1 | drawn checks pass; stated bench static_tap |
| axt_nti_1 | negative ternary inverter, 0 1 2 to 2 0 0 | 7 | drawn checks, logic, liberty and truth pass; worst-pair arcs under 'tool:' rows, arcs_nti passes |
| axt_pti_1 | positive ternary inverter, 0 1 2 to 2 2 0, a diode-stack first stage and two inverters | 12 | drawn checks, logic, liberty, truth and the slow-edge row pass; worst-pair arcs under 'tool:' rows, arcs_pti passes |
| axt_tiem_1 | VMID tie, TM at level 1 | 1 | drawn checks pass; truth_tiem stands in for logic |
| axt_and2n_1 | dual-rail AND/NAND, Y = min(A, B), YN = 2 - min(A, B), one conducting path per output | 29 | drawn checks, logic, liberty and truth pass; worst-pair arcs under 'tool:' rows, arcs_and2n passes; 26 transistors against the specification's 16 |
| axt_mul3_1 | dual-rail product mod 3, Y = A B mod 3, YN = 2 - Y; A/AN is passed and B/BN drives literals only; its own taps and met3 inside (doc/sizing.md) | 59 | drawn checks pass; truth, static, chain (from and2n, park and mul3), arcs_mul3 and the 2 -> 1 edge row met under signoff sim; logic and arcs under 'tool:' rows; not in the routed block, whose router could not reach Y and YN, so routed fails (doc/sizing.md) |
| axt_fill_1, axt_fill_2 | fill with rails, wells and the VMID strap | 1, 2 | drawn checks pass |
| axt_conb_1 | ties, HI at level 2 and LO at level 0 | 4 | drawn checks, logic, liberty and truth pass; the VPWR leakage row at ss 85 C passes and catches the fault tie_pullup_svt |
| axt_decapm_4 | decap from VMID to VGND and from VPWR to VMID | 4 | drawn checks pass; stated bench decap; the block places it as fill |
| axt_ant_1 | antenna diode on DIODE | 2 | drawn checks and liberty pass; stated bench antenna |
| axt_spare_1 | spare NTI, PTI and dual-rail AND with every input tied through a conb inside, its own taps (doc/spare.md) | 58 | drawn checks, logic, liberty and truth pass; placed and routed in the block |
| axt_park_1 | dual-rail park multiplexer, Y/YN = A/AN while SLEEP is low and P/PN while it is high (doc/park.md) | 11 | drawn checks, logic, liberty and truth pass; worst-pair arcs under 'tool:' rows, arcs_park passes |
| axt_or2n_1 | dual-rail OR/NOR, Y = max(A, B), YN = 2 - max(A, B), with its own taps and no well pins | 41 | drawn checks, logic, liberty, truth and routed pass; worst-pair arcs under 'tool:' rows, arcs_or2n passes |
| axt_cyc1_1 | dual-rail cycling, Y = x (+) 1, YN = 2 - Y | 25 | drawn checks, liberty, truth and routed pass; logic and arcs under 'tool:' rows (level 1 at A = 0), truth_cyc1 and arcs_cyc1 stand in |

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
and the generated signoff/axtern.corners.toml.

    signoff run signoff/axtern.toml

Its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means that it is not. CI
(.ci/run) installs what it uses, rebuilds and characterises every cell, places and routes the block, runs
`make test` and then `signoff run` whole, and fails when sign-off fails.
