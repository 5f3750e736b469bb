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
