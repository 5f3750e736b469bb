# axtern cells beside sky130_fd_sc_hd

Each physical-only cell is set beside its nearest sky130_fd_sc_hd cell. The logic cells will be set
beside the kit netlists that do the same work on binary-coded trits once they are characterised.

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

## Mod-3 multiplier

axt_mul3_1 is set beside the kit netlist that multiplies two binary-coded trits mod 3. Each trit is two
wires, bit 1 set for level 2 and bit 0 for level 1, and code 11 never occurs. With that code unused the
product is (a0 & b0) | (a1 & b1) for 1 and (a0 & b1) | (a1 & b0) for 2. Yosys with ABC maps
benches/compare/mul3_binary.v onto the kit's tt Liberty as two sky130_fd_sc_hd__a22o_1
(`benches/compare/synth.sh`, which writes benches/compare/mul3_binary_hd.v).

`build/venv/bin/python benches/compare/bench.py DESIGN --corner CORNER` simulates either design with the
kit's models at the project's corners (tt 1.80 V 25 C, ss 1.60 V 100 C). The binary netlist uses the
kit's SPICE cells. axt_mul3_1 was run from its schematic netlist (`--netlist build/cells/axt_mul3_1.spice`),
with the library literals, because it is not routed. The bench steps one trit through every change of level with the other trit
held at 0, 1 and 2 (36 changes), each from ideal sources with a 50 ps ramp, and loads every output wire
with 5 fF. The bench drives A/AN and B/BN of mul3 as dual rails, and both bits of a binary trit
together.

- Delay runs from the input's midpoint to the last midpoint crossing of each output wire that moves,
  the worst over the changes.
- Energy is what the supplies and the input sources deliver in the 30 ns after a change, less the
  static power at the end of that time, averaged over the 36 changes. mul3 passes its load from the
  input sources, so their energy counts for both designs.
- Leakage is the static power before the change, averaged over the nine input states, and the worst of
  them. mul3 draws it from VPWR and VMID.

| | binary, 2 x a22o_1 | axt_mul3_1 (schematic) |
|---|---|---|
| wires a trit | 2 | 2 (dual rail) |
| transistors | 20 | 48 |
| area (um2) | 17.52 (Liberty) | 73.82, the placement's 59 sites (doc/sizing.md) |
| worst delay, tt (ns) | 0.151 (a 2 -> 1, b = 2) | 2.021 (b 0 -> 2, a = 1) |
| worst delay, ss (ns) | 0.223 (a 2 -> 1, b = 2) | 3.663 (b 0 -> 2, a = 1) |
| energy per change, tt (fJ) | 16.32 | 35.65 |
| energy per change, ss (fJ) | 13.05 | 28.31 |
| leakage, mean and worst, tt (nW) | 0.0061, 0.0088 | 87.21, 261.6 |
| leakage, mean and worst, ss (nW) | 0.0125, 0.0158 | 36.63, 109.8 |

The binary netlist is 13 to 16 times faster, uses less than half the energy and leaks four orders of
magnitude less. mul3's leakage comes from the states with a trit at level 1, where both devices of an
NTI conduct. The worst state at tt, both trits at level 1, draws 261.6 nW, and the mean of 87.21 nW is
what about 131 nW for each level-1 trit gives over the nine states. This is why the macro parks its
inputs ahead of every literal.

Each kind of figure was checked against a second source. The binary worst delay lies between the kit's
a22o_1 table entries around 50 ps and 5 fF at tt (0.13 to 0.15 ns). Its mean leakage over the nine legal
states, 0.0061 nW, is close to the 0.0081 nW of two a22o_1 by the kit's cell_leakage_power, which
averages all sixteen states. mul3's worst delay is 2.018 ns at tt and 3.608 ns at ss by the characteriser on
the same devices (doc/sizing.md), and its worst leakage equals VDD times the truth bench's worst static
current (0.145 and 0.069 uA). For energy, the change a 0 -> 1 at b = 1, which raises y0 of the binary
netlist, drew 16.9 fJ from VPWR at tt, against 16.2 fJ for C V^2 of the 5 fF load. A rising input
that moves no output can give a small negative figure, because the gates of the a22o_1 pull-ups then
return charge to VPWR.

The stretch rows that would hold mul3's area, ss delay and energy at the binary figures are not in
signoff/axtern.toml, because sign-off has no extraction of mul3 to run them on.
