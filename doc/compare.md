# axtern cells beside sky130_fd_sc_hd

Each physical-only cell is set beside its nearest sky130_fd_sc_hd cell, and each characterised logic
cell beside a kit netlist that does the same work on binary-coded trits.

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
