# axtern cells beside sky130_fd_sc_hd

Each physical-only cell is set beside its nearest sky130_fd_sc_hd cell. The logic cells will be set
beside the kit netlists that do the same work on binary-coded trits once they are characterised.

## Tap, ties, decap and antenna diode

Every axtern cell carries the met2 VMID strap, which the kit cells lack, so the kit cells cannot stand
in an axtern row. Beyond that, the axtern cells differ from their kit neighbours as follows:

- axt_tap_1 ties the n-well to VPWR and the substrate to VGND through the rails, as tapvpwrvgnd_1 does.
  The kit's tap_1 brings the wells out on VPB and VNB instead.
- axt_conb_1 has four transistors, so that one hvt pull-up sits off with VPWR across it and its
  threshold shows in the cell's leakage (doc/sizing.md). The kit's conb_1 ties HI and LO to the rails
  through two poly resistors and has no transistor.
- axt_decapm_4 puts both gates on VMID. The nfet gives capacitance from VMID to VGND and the hvt pfet
  from VPWR to VMID, so VMID is decoupled to both rails. The kit's decap_4 couples VPWR to VGND only.
  Our pfet sees VPWR - VMID (about 1 V) on its gate, near the threshold of a long hvt device, which
  is why it gives 4.9 fF from 0.87 um2 of gate where the kit's, fully on, gives about 8 fF/um2.
- axt_ant_1 takes 2 sites, as diode_2 does. A contacted diode needs 0.25 um of diffusion across its
  contact, which leaves 0.105 um to each edge of a 1-site cell, and the next cell's diffusion can
  then come within 0.24 um, under the 0.27 um spacing rule.

| | axt_tap_1 | tapvpwrvgnd_1 | axt_conb_1 | conb_1 | axt_decapm_4 | decap_4 | axt_ant_1 | diode_2 |
|---|---|---|---|---|---|---|---|---|
| sites | 1 | 1 | 4 | 3 | 4 | 4 | 2 | 2 |
| area (um2) | 1.2512 | 1.2512 | 5.0048 | 3.7536 | 5.0048 | 5.0048 | 2.5024 | 2.5024 |
| devices | none | none | 2 nfet, 2 hvt pfet | 2 poly resistors | 1 nfet, 1 hvt pfet | 1 nfet, 1 hvt pfet | 1 diode | 1 diode |
| VPWR leakage, tt 25 C (pA) | 0 | none | 2.25 | none | 1.4e-5 | 0 | | |
| VPWR leakage, ss 85 C (pA) | | | 0.898 | none | | | | |
| VPWR leakage, ss 100 C (pA) | 0 | none | 1.72 | none | 4.2e-5 | 2.1e-5 | | |
| capacitance, tt (fF) | | | | | 4.56 VMID-VGND, 4.91 VPWR-VMID | 11.77 VPWR-VGND | | |
| capacitance, ss (fF) | | | | | 4.35 VMID-VGND, 4.42 VPWR-VMID | 11.56 VPWR-VGND | | |
| capacitance per area, tt (fF/um2) | | | | | 1.89 | 2.35 | | |
| diode area (um2) | | | | | | | 0.42575 | 0.4347 |
| diode leakage at VDD, tt 25 C (pA) | | | | | | | 0.00325 | 0.00327 |
| diode leakage at VDD, ss 100 C (pA) | | | | | | | 5.02 | 5.08 |

Capacitance per area is the sum over the supply pairs divided by the cell area. Note that the two
axtern pairs sit in series between VPWR and VGND, so the cell gives 2.4 fF to a VPWR-VGND ripple, while
VMID sees both pairs in parallel (9.5 fF at tt).

The figures come from these runs:

- axt_conb_1: `signoff sim signoff/axtern.toml leak_conb --corner ss --at temp=85` and the same with
  `--corner tt --at temp=25` and `--corner ss --at temp=100`, an operating point of the extracted
  cell with HI and LO unloaded.
- axt_decapm_4: `signoff sim signoff/axtern.toml decap --corner tt` and `--corner ss`, an AC run at
  1 MHz from VMID with the rails held, and an operating point for the currents.
- axt_ant_1: `signoff sim signoff/axtern.toml antenna --corner tt` and `--corner ss`. The area is the
  diode's in the extracted netlist (0.65 x 0.655 um as drawn), the leakage an operating point with
  DIODE at VDD.
- axt_tap_1: the static_tap bench of `signoff run signoff/axtern.toml --only spec`.
- decap_4 and diode_2: `python benches/compare/physical.py`, the same AC run and operating points on
  the kit's netlist at the sign-off corners (tt 1.80 V 25 C, ss 1.60 V 100 C). The diode of diode_2
  is placed with the area and perimeter of its LEF and netlist in um2 and um, because its netlist
  writes the area without a unit prefix.
- Areas, sites and device lists are read from the LEF files and netlists. The kit cells with no
  transistor (tapvpwrvgnd_1, conb_1) have no DC path with their outputs unloaded, so their leakage
  is given as none rather than simulated.

The decap's VMID-VGND figure agrees with a hand calculation, 8.3 fF/um2 of gate oxide times 0.54 um2
giving 4.5 fF against 4.56 fF at tt, and the kit's decap_4 gives 11.77 fF against 12.4 fF for its
1.49 um2 of gate. The antenna diode's leakage scales with the kit diode's by the ratio of areas
(0.98) within 1%.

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
