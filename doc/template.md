# Row template

Every axtern row cell is drawn on one template, cells/template.tcl, so that cells abut each other and the
sky130_fd_sc_hd cells in a unithd row. A cell script calls `axt::begin` with its name, its width in sites
and its port order, draws its own devices and wiring, and ends with `axt::finish`, which runs Magic's DRC
and writes the .mag, GDS and LEF. Magic numbers the ports in the schematic's order, so the LEF pins and the
netlist agree. Cell scripts take row figures such as `$axt::row_height` and `$axt::strap_y` from the
template rather than repeating them.

A new cell is its folder cells/NAME/, which holds the schematic, symbol, layout script, Verilog model and
the definition NAME.toml. The Makefile, the evaluator, the characteriser, the datasheets and the tests
take the library's cells from the definitions, and `make definitions` writes sign-off's cell list
(signoff/axtern.cells.toml) and the README's cell table from them. Nothing else lists the cells. When
Magic fails on a cell, `make` removes that cell's GDS, .mag and LEF and names its log
(build/NAME.magic.log), so sign-off never sees an earlier layout.

## Definition

A definition is a short TOML file, read by axtern/definition.py:

| key | value |
|---|---|
| kind | logic, tie, tap, fill, decap or antenna |
| function | the evaluator's name for the cell's network in axtern/tdpl.py (NTI, AND2N, PARK), for logic and tie cells only |
| description | one sentence, shown in the README and the datasheet |
| pins | the signal pins, each with name, direction (input or output), partner and, for an output, liberty |
| library | false while the cell is kept out of the library (default true) |
| own_taps | true for a cell that carries its own taps and may be wider than 29 sites (default false) |

A pin's partner always sits at 2 minus its level, and the two name each other. The independent inputs
are the input pins in their order, less the second pin of each pair, with the first the most significant.
The liberty entry is the output's Liberty function with every input at level 0 or 2. It is left out
where an output can sit at level 1 at such inputs, as Y of axt_cyc1_1 does at A = 0. Supply pins are
not listed, because they come from the layout. The evaluator refuses a definition whose pins or pairs
differ from its network, and sign-off's legal input states follow from the input pairs.

    kind = "logic"
    function = "NTI"
    description = "Negative ternary inverter with a binary output, 0 1 2 to 2 0 0."
    pins = [
        {name = "A", direction = "input"},
        {name = "Y", direction = "output", liberty = "!A"},
    ]

## Numbers

All figures are in um, with the cell's lower left corner at the origin and W the cell width.

| item | value |
|---|---|
| site | unithd, 0.46 x 2.72 |
| VGND rail | met1, y = -0.24 to 0.24, full width, li1 y = -0.085 to 0.085 under it with one mcon per site |
| VPWR rail | met1, y = 2.48 to 2.96, full width, li1 y = 2.635 to 2.805 under it with one mcon per site |
| VMID strap | met2, full width, y = 1.22 to 1.50 (centre 1.36, width 0.28) |
| n-well | x = -0.19 to W + 0.19, y = 1.305 to 2.91 |
| nsdm | y = -0.19 to 1.015, full width |
| psdm | y = 1.355 to 2.91, full width |
| hvtp | y = 1.25 to 2.72, full width |
| areaid.standardc | the cell box, 0 to W by 0 to 2.72 |
| tap cell implants | psdm y = 0.19 to 0.975 and 2.53 to 2.91, nsdm y = -0.19 to 0.19 and 1.395 to 2.53 |
| widest tapless cell | 29 sites (13.34) |

The strap sits on the row centre, so a flipped row puts it at the same height and straps of abutted
cells join into one line along the row. It is 0.28 wide everywhere, the drawn width of a via2, so the
block's VMID stripes can drop a via2 anywhere along it. That also keeps a 1-site piece (0.129 um2) above
met2's minimum area of 0.0676 um2. VMID never uses the met1 rails.

## met3 in a cell

A cell may route on met3, in two bands only:

| band | y (um) |
|---|---|
| lower | 0.15 to 0.81 |
| upper | 1.91 to 2.57 |

Wherever a met4 VMID stripe crosses a row, the block drops a via stack onto the strap with a 1.0 x
0.5 um met3 pad centred on y = 1.36 (doc/block.md, VMID). No cell met3 may come between y = 0.81
and 1.91, so that this pad, which can land anywhere along the row, keeps met3's 0.3 um spacing from
it. The 0.15 um margin at the top and bottom edges leaves 0.3 um between the met3 of two rows that
share a rail. Each band holds one 0.30 um track with the 0.33 um pad of a via2 on it, and tracks
of different nets along a band keep 0.30 um apart in x.

The LEF step (python -m axtern.cells lef) refuses a cell whose LEF has met3, in a pin or an
obstruction, outside these bands. Magic writes every met3 shape of an internal net into OBS, and a
via2 cut lies 0.065 um inside its met3 pad, so the router's own met3 and cuts keep their spacing
from the cell's cuts without a via2 obstruction. axt_mul3_1, outside the library for now, is the only cell that uses met3.

## Implants

The implant, well and hvtp edges are those of the sky130_fd_sc_hd cells, so the implants of neighbours
merge without notches. Magic derives implants from the diffusion it is given, and it writes areaid.sc only
around its standard-cell device types, so the template sets the full-width edges through Magic's
MASKHINTS_NSDM, MASKHINTS_PSDM, MASKHINTS_HVTP and MASKHINTS_STDCELL properties. The abutment box is
FIXED_BBOX.

## Rules found at the cell edge

Two rules set how close a cell's own shapes may come to its sides. Both were found by `signoff run
signoff/axtern.toml` (checks drc and abutment), which places each cell between taps and beside itself
and three kit cells in every flip.

- Diffusion and taps keep 0.135 from the side, so that two neighbours are 0.27 apart (difftap.3).
- A poly contact keeps its npc at least 0.21 from the side. A kit neighbour (nand2_1) brings its own npc
  to 0.058 from its side, and npc.2 asks for 0.27 between them. In axt_nti_1 the poly contact is 0.425 in
  from the side and its npc 0.325.

## Pins

Signal pins are on li1, placed near the 0.46 x 0.34 grid where the devices allow. VGND and VPWR are met1
pins with SHAPE ABUTMENT, and VMID is a met2 pin with USE POWER and SHAPE ABUTMENT. In cells with devices
the n-well carries the VPB label and the p-well the VNB label, as in the kit. The tap cell has no body pins
because it ties the wells to the rails.

## Taps

Row cells are tapless. axt_tap_1 is one site wide, with a substrate tap (psc to VGND) and a well tap
(two nsc to VPWR). sky130 asks for every point within 15 of a tap of the same well. The block places tap
columns as the sky130hd platform does (tapcell with a distance of 14), which leaves 27.14 free in inner
rows and 13.34 in the first and last rows. A tapless cell is therefore at most 29 sites wide. The LEF step
of `make cells` (python -m axtern.cells lef) refuses a wider cell unless it is marked as carrying its own
taps.

A cell with taps of its own ties its n-well to VPWR and its p-well to VGND, so it has no VPB or VNB
port. A trial copy of axt_cyc1_1 at 27 sites with a tap column and its body pins kept failed `signoff
run signoff/axtern.toml --only lvs` with "the ports VGND and VNB are shorted (that net is the
substrate's); the ports VPB and VPWR are shorted".

axt_or2n_1 is such a cell, 41 sites wide. Its tap column (x = 10.62 to 11.08) holds the contacts of
axt_tap_1, and the cell overrides `axt::hints` so that this column gets the tap's nsdm and psdm bands.
Its schematic ties the pfet bodies to VPWR and the nfet bodies to VGND. Its definition sets `own_taps`,
which lets the LEF step pass its width, and axtern/liberty.py writes the VPB and VNB pg_pins
only for cells whose LEF has those pins.

axt_mul3_1 fills the 27.14 um between two tap columns of an inner row. Its own tap column is at x =
16.555 to 17.015, between its YN pass group and the literals of AN, where the routing left room. With
the block's tap columns at both of its ends, no point of the cell is more than 8.4 um from a tap.

The contacts of axt_tap_1 are listed below. tests/test_layout.py counts them in the built GDS, because
sign-off's drawn checks still pass when one of the two nsc is left out.

| contact | lands on | count |
|---|---|---|
| psc | tap (65/44) in psdm, under the VGND li1 | 1 |
| nsc | tap (65/44) in nsdm, under the VPWR li1 | 2 |
| mcon | li1 rails to the met1 rails, one per site | 2 |
