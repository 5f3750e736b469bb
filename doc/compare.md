# axtern cells beside sky130_fd_sc_hd

Each physical-only cell is set beside its nearest sky130_fd_sc_hd cell, and each characterised logic
cell beside a kit netlist that does the same work on binary-coded trits.

## Fill cells

axt_fill_1 and axt_fill_2 are drawn on the row template with no device. They carry the met1 rails, the
n-well, the implant and hvtp bands and the met2 VMID strap, so that a row of axtern cells closed with
fill has one unbroken strap from end to end. The block places them with `filler_placement` before
routing.

| | axt_fill_1 | sky130_fd_sc_hd__fill_1 | axt_fill_2 | sky130_fd_sc_hd__fill_2 |
|---|---|---|---|---|
| size (um) | 0.46 x 2.72 | 0.46 x 2.72 | 0.92 x 2.72 | 0.92 x 2.72 |
| area (um2) | 1.2512 | 1.2512 | 2.5024 | 2.5024 |
| LEF class | CORE SPACER | CORE SPACER | CORE SPACER | CORE SPACER |
| symmetry | X Y | X Y R90 | X Y | X Y R90 |
| devices | none | none | none | none |
| met1 rails (um2) | 0.4416 | 0.4416 | 0.8832 | 0.8832 |
| li1 rails (um2) | 0.1564 | 0.1564 | 0.3128 | 0.3128 |
| mcon on the rails | 2 | 2 | 4 | 4 |
| met2 VMID strap (um2) | 0.1288 | none | 0.2576 | none |
| n-well (um2) | 1.3482 | 1.3482 | 2.0865 | 2.0865 |
| nsdm, psdm, hvtp (um2) | 0.5543, 0.7153, 0.6762 | 0.5543, 0.7153, 0.6762 | 1.1086, 1.4306, 1.3524 | 1.1086, 1.4306, 1.3524 |
| pins | VGND, VPWR (met1), VMID (met2), VPB (nwell), VNB (pwell) | VGND, VPWR (met1), VPB (nwell), VNB (pwell) | as axt_fill_1 | as fill_1 |

The rails, wells, implant bands and rail contacts equal the kit's in area and extent, because the
template takes its edges from the kit so that the implants of neighbours merge. The differences are
these:

- The axtern cells add the met2 strap from y = 1.22 to 1.50 um across the full width, with the VMID
  pin on it (USE POWER, SHAPE ABUTMENT). The kit cells have no metal above met1.
- In the GDS the axtern pin shapes cover the whole rail, and the VPB and VNB labels sit on 0.17 um
  squares in the wells. The kit's pin shapes are small boxes over the rail contacts, with its pwell
  pin (0.12 x 0.11 um in fill_1) on the VGND rail.
- The kit cells carry their name on the text layer (83/44) and allow R90. The axtern cells do neither.
- The kit also has fill_4 and fill_8. The block fills any gap with axt_fill_2 and axt_fill_1, which
  costs only instance count (about 900 fill instances in the first block, doc/block.md).

A kit fill cell in an axtern row would cut the strap, which is why the block names only axt_fill_1 and
axt_fill_2 and refuses a row that holds anything without the strap (doc/block.md).

The figures were read from the GDS with:

    $PYTHON_EXE scripts/cell_layers.py build/gds/axt_fill_1.gds axt_fill_1
    $PYTHON_EXE scripts/cell_layers.py $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds sky130_fd_sc_hd__fill_1

and the same for axt_fill_2 and fill_2. Sizes, classes and symmetry are those of lef/axt_fill_*.lef
and the kit's sky130_fd_sc_hd.lef. `signoff run signoff/axtern.toml --only drc,abutment,lvs,lef,original`
passes for both fill cells (the original check notes that cells with no device are not compared).

## Logic cells

A binary-coded trit travels on two wires in thermometer code, x1 = (x >= 1) and x2 = (x >= 2), so
levels 0, 1 and 2 are (0, 0), (1, 0) and (1, 1). A dual-rail axtern trit also uses two wires (A and
AN). The kit netlists are in benches/compare/binary.sp:

| axtern cell | work | binary-coded netlist | kit cells |
|---|---|---|---|
| axt_and2n_1 | min(A, B) and 2 - min(A, B) | bin_min2: y1 = a1 & b1, y2 = a2 & b2, yn1 = !(a2 & b2), yn2 = !(a1 & b1) | 2 x and2_1, 2 x nand2_1 |
| axt_or2n_1 | max(A, B) and 2 - max(A, B) | bin_max2: y1 = a1 \| b1, y2 = a2 \| b2, yn1 = !(a2 \| b2), yn2 = !(a1 \| b1) | 2 x or2_1, 2 x nor2_1 |
| axt_cyc1_1 | x (+) 1 and 2 - (x (+) 1) | bin_cyc1: y1 = !x2, y2 = x1 & !x2, yn1 = !(x1 & !x2), yn2 = x2 | inv_1, and2b_1, nand2b_1, buf_1 |

`build/venv/bin/python benches/compare/compare.py` runs both sides the same way. The table below comes
from two of its runs, one for the AND/NAND and cycling pairs and one for the OR/NOR pair (`compare.py
axt_or2n_1 bin_max2`). Every ordered change of the input vector is stepped once (72 for two trits, 6 for
one), each in its own instance with its own supplies. Every input wire is driven by an ideal linear ramp
of 50 ps (30 ps from 20 to 80%), and every output wire carries 5 fF. The axtern cells are the netlists
that `signoff extract` writes, and the kit cells are the kit's SPICE netlists, both with the combined
models at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), with VMID from tech/levels.toml.

- Area is the LEF size, summed over the kit cells.
- Delay runs from the input midpoint to the last crossing of the midpoint between an output's two
  levels, and for a binary-coded trit to the later of its two wires. The worst over all changes is
  given, with the change that set it.
- Energy per input change is the charge that every source delivers, the input sources included, over
  30 ns after the step, times its voltage, less the final state's static power over that time. The
  input sources count because an axtern pass input charges the load itself. The mean over all changes
  is given.
- Leakage is the static power of every source at the end of each change, mean and worst over states.

| design | corner | area (um2) | worst delay (ns) | worst change (inputs) | energy per input change (fJ) | leakage mean / worst (nW) |
|---|---|---|---|---|---|---|
| axt_and2n_1 | tt | 36.28 | 2.401 | (2, 1) to (0, 1) | 66.1 | 44.8 / 131 |
| bin_min2 | tt | 20.02 | 0.120 | (1, 1) to (1, 0) | 29.1 | 1.44 / 3.53 |
| axt_and2n_1 | ss | 36.28 | 4.477 | (2, 1) to (0, 1) | 53.3 | 19.9 / 54.9 |
| bin_min2 | ss | 20.02 | 0.186 | (1, 1) to (1, 0) | 22.9 | 1.63 / 3.99 |
| axt_or2n_1 | tt | 51.30 | 3.274 | (0, 1) to (2, 1) | 77.0 | 44.3 / 131 |
| bin_max2 | tt | 20.02 | 0.189 | (1, 1) to (0, 0) | 29.2 | 0.594 / 2.63 |
| axt_or2n_1 | ss | 51.30 | 6.059 | (0, 1) to (2, 1) | 61.1 | 19.2 / 54.9 |
| bin_max2 | ss | 20.02 | 0.319 | (1, 1) to (0, 0) | 23.1 | 0.634 / 2.80 |
| axt_cyc1_1 | tt | 31.28 | 2.527 | 1 to 0 | 67.1 | 43.6 / 131 |
| bin_cyc1 | tt | 21.27 | 0.146 | 2 to 1 | 45.8 | 0.349 / 1.01 |
| axt_cyc1_1 | ss | 31.28 | 4.591 | 1 to 0 | 53.0 | 18.3 / 54.9 |
| bin_cyc1 | ss | 21.27 | 0.226 | 2 to 1 | 36.1 | 0.400 / 1.17 |

The binary-coded netlists are 1.5 to 2.6 times smaller, 17 to 24 times faster at their worst change
and draw 1.5 to 2.6 times less energy per change. The OR/NOR is the largest of the three because it
carries its own tap column (doc/template.md). The axtern worst changes are those where an input
leaves level 1 and an NTI with VMID on its gate must switch through its weak L = 2 pull-up. The
axtern leakage is led by states with an input at level 1, where a literal has both devices partly on
(130.8 nW at tt in doc/leakage.md for all three cells). With all inputs at 0 or 2 the axtern cells leak
5 to 50 pW, below the kit netlists' 0.35 to 4 nW.

### Checks of the figures

- Leakage: the worst state of each axtern cell here (131 nW at tt, 54.9 nW at ss) equals the
  characteriser's operating point at A = 1 (and B = 1) in doc/leakage.md (130.8 and 54.93 nW), a second
  simulation by another deck.
- Delay: at 30 ps and 5 fF the tt Liberty tables of the arcs that the axtern worst changes move
  interpolate to 2.17 ns for the A to Y fall of axt_and2n_1 (A 2 to 0, B
  at 1), 2.25 ns for the A to Y fall of axt_cyc1_1 (A 1 to 0) and 3.28 ns for the A to Y rise of
  axt_or2n_1 (A 0 to 2, B at 1). The bench gives 2.40, 2.53 and 3.27 ns. The OR/NOR agrees within 1%,
  and the 10 to 12% by which the other two exceed their tables was not traced further.
- Energy: a rising output wire of the kit netlists at least draws C VDD^2, 16.2 fJ at tt for 5 fF,
  and every binary change moves one or two wires up or down, so the means of 29.1 to 45.8 fJ are of
  the right size. No tighter hand check of energy was made.
