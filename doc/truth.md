# Truth benches

The truth bench holds each extracted cell to the evaluator (axtern/tdpl.py) and to its Verilog model
over every input vector. It is one command, which sign-off runs as a [[bench]] at every corner:

    python -m axtern.truth axt_nti_1 --corner ss     # table beside the evaluator and the Verilog model
    python -m axtern.truth axt_nti_1 --signoff       # figures only, on sign-off's netlist and corner

Without `--signoff` the command simulates build/extracted/CELL.spice, the netlist that `signoff extract
signoff/axtern.toml CELL` writes, at a corner of tech/levels.toml (process, VDD, temperature and VMID).
With `--signoff` it takes the netlist, header and folder from sign-off and refuses a header whose `.param
vdd` or `.param vmid` differs from SIGNOFF_VDD or SIGNOFF_VMID.

## The deck

We place one copy of the cell for each input vector and start state in a single ngspice deck, so that
the models load once per cell and corner. Each copy has its own VPWR, VMID and VGND sources. VPB is tied
to the copy's VPWR and VNB to its VGND, so well currents are counted with those supplies. Each input is
wired to the copy's supply of its level (VGND, VMID or VPWR), so a current that a pass device draws
through an input counts with that supply, as it would from the driving cell. Dual-rail pins are driven
as pairs (AN = 2 - A) as the evaluator lists them. Each output carries 5 fF.

Every output is started by an `.ic` at each of the two levels other than its target, so a level-1
output is entered from 0 and from 2, and a level-0 output from 1 and from 2. We use `.ic` rather than a
preceding vector because it can impose any level on any output, including level 1 on a binary output
that no input vector produces. The rows judge settled levels. Edges belong to characterisation and to
the PTI edge bench.

The transient runs for 1 us with Gear integration. Trapezoidal integration rings on the capacitors
between constant supplies and showed about 1 nA of false static current. For each copy we read:

- the output at t = 0, which must lie within 5% of VDD of the imposed start, or the run fails;
- the output at 500 ns and at 1 us. An output that moves more than 1 mV between them has not settled
  and its vector counts wrong;
- the current of each supply at 1 us.

## Reading and figures

A settled output reads as the nearest of 0, VMID and VDD. An output more than 10% of VDD from every level
reads as none. Verilog is run with Icarus on cells/CELL/CELL.v through a generated testbench, with level
1 driven as 1'bx, and its outputs read back as 0, 1 or 2 (1'bz reads as none).

| figure | meaning |
|---|---|
| vectors_wrong | vectors where, from either start, an output reads a level other than the evaluator's, or is unsettled, or where the Verilog model differs from the evaluator |
| swing_err_pct | largest distance of a settled output from the evaluator's level, over every vector and start, in % of VDD |
| static_ua | worst over the vectors of the largest VPWR, VMID or VGND current magnitude, in uA |
| margin_mv | literal cells only: VMID - Vsw - 10% VDD for the NTI and Vsw - VMID - 10% VDD for the PTI, from benches/levels/nti_cell.sp or pti_cell.sp on the same netlist |

Note that an output 10% of VDD from its level still reads right, and one just past it counts wrong.

## Static current bound

The review's finding R8 is a transmission-gate partner gated by a ternary rail. It drew 3.6 to 12.8 uA
from VMID in mul3. The largest legitimate static current in the library is a literal whose input sits
at VMID, because both of its devices are partly on. tech/levels.toml records 1.5 to 151 nA for the
NTI and 0.05 to 9.5 nA for the diode-stack PTI at VMID, over tt and ss at 25, 85 and 100 C. An NTI
input that has strayed to VMID - 10% of VDD draws up to 589 nA (tt, 100 C).

We bound static_ua at 1 uA for every cell with literals. That is 3.6 times under the smallest
contention of R8, over 6 times the largest literal current at VMID, and still above the NTI at a
strayed level 1. To check the bound against
the fault itself, we gated the pfet partner XM10 of axt_and2n_1 from the rail BN in place of the
literal pb, in a copy of its schematic netlist (tests/cases/truth/and2n_rail_partner.spice).
`axtern.truth.simulate` on that netlist, with the VMID of each corner, gave static_ua 5.42 uA at tt
25 C and 2.17 uA at ss 100 C, with Y at 1.03 V and 1.01 V in place of level 1 for A = 2, B = 1. tests/test_truth.py holds it past
the bound at tt, and the cell as drawn under it.

axt_tiem_1 has no device, so its current is the gmin floor (about 1 fA), and we bound it at 1 nA. The
diode-stack axt_pti_1 draws about 1 nA at level 1. Both benches list static_ua in `as_printed`, because
sign-off otherwise reads a figure that small as one printed without its prefix.

## The tie cell

TM is a constant level 1, which the Verilog model carries as 1'bx. Sign-off's logic check needs two known
levels at an output, so axt_tiem_1 has a [[cell]] entry with `bench = "truth_tiem"` and the locked
tiem_vectors_wrong and tiem_swing_err_pct rows stand in for logic and arcs.

## Results

Made by `signoff run signoff/axtern.toml` (build/signoff/axtern/spec/values.csv). Sign-off runs each
corner at its own temperature (tt 25 C, ss 100 C), with VMID from tech/levels.toml (0.8048 V at tt,
0.7369 V at ss).

| row | limit | tt | ss |
|---|---|---|---|
| nti_vectors_wrong | at most 0 | 0 | 0 |
| nti_swing_err_pct | at most 10 % | 0.019 | 0.022 |
| nti_margin_mv | at least 20 mV | 40.0 | 48.0 |
| nti_static_ua | at most 1 uA | 0.0363 | 0.0172 |
| pti_vectors_wrong | at most 0 | 0 | 0 |
| pti_swing_err_pct | at most 10 % | 1.9e-7 | 7.2e-7 |
| pti_margin_mv | at least 20 mV | 235.2 | 237.1 |
| pti_static_ua | at most 1 uA | 0.00072 | 0.00105 |
| and2n_vectors_wrong | at most 0 | 0 | 0 |
| and2n_swing_err_pct | at most 10 % | 2.3e-6 | 1.3e-5 |
| and2n_static_ua | at most 1 uA | 0.0727 | 0.0343 |
| tiem_vectors_wrong | at most 0 | 0 | 0 |
| tiem_swing_err_pct | at most 10 % | 0 | 0 |
| tiem_static_ua | at most 0.001 uA | 4.6e-10 | 1.1e-9 |
| or2n_vectors_wrong | at most 0 | 0 | 0 |
| or2n_swing_err_pct | at most 10 % | 7.2e-6 | 1.9e-5 |
| or2n_static_ua | at most 1 uA | 0.0727 | 0.0343 |
| cyc1_vectors_wrong | at most 0 | 0 | 0 |
| cyc1_swing_err_pct | at most 10 % | 5.1e-7 | 6.3e-6 |
| cyc1_static_ua | at most 1 uA | 0.0727 | 0.0343 |
| conb_vectors_wrong | at most 0 | 0 | 0 |
| conb_swing_err_pct | at most 10 % | 2.9e-7 | 4.2e-7 |
| conb_static_ua | at most 0.001 uA | 2.6e-6 | 2.6e-6 |
| spare_vectors_wrong | at most 0 | 0 | 0 |
| spare_swing_err_pct | at most 10 % | 2.1e-6 | 6.3e-5 |
| spare_static_ua | at most 0.001 uA | 4.9e-5 | 9.0e-5 |

The conb and spare rows come from `signoff sim signoff/axtern.toml truth_conb` and `truth_spare` at
each corner. The spare's inputs are tied inside, so it has one vector, and the evaluator takes its
outputs from the networks of its parts at the tied levels (doc/spare.md).

Note that the locked margin rows take margin_mv at each corner's own temperature only. Two project
rows, nti_margin_temps_mv and pti_margin_temps_mv, hold the same rule at 25, 85 and 100 C on the
margin_nti and margin_pti benches, which run the same switching-point decks. Their worst figures in
`signoff run signoff/axtern.toml --only spec` were 39.9 mV (NTI) and 181.1 mV (PTI), both at ss 25 C. At ss 100 C margin_nti gives
48.03 mV, as truth_nti does.

## Cascade bench

benches/cascade/cascade.sp checks the review's finding R6 on the extracted cells. Every literal is fed
a level 1 that has strayed by the full 10% of VDD, at VMID - 10% and VMID + 10%:

- axt_nti_1, whose output must read 0;
- axt_pti_1, whose output must read 2;
- the dual-rail PTI, the inverse of the NTI of AN, with sky130_fd_sc_hd__inv_1 as the inverter in the
  bench only. AN carries its own stray level, and the output must read 2.

An output more than 10% of VDD from its level counts in cascade_wrong. The deck also prints
cascade_err_pct, the worst such distance in % of VDD. The row cascade_wrong (at most 0) holds at tt and
ss, at 25, 85 and 100 C.

| corner | 25 C | 85 C | 100 C |
|---|---|---|---|
| tt | 0 (1.26%) | 0 (1.36%) | 0 (1.39%) |
| ss | 0 (0.68%) | 0 (1.05%) | 0 (1.12%) |

The figures are cascade_wrong with cascade_err_pct in parentheses, from the same sign-off run. With the
earlier ss VMID of 0.6948 V, placed with the planning PTI, the bench counted 2, 1 and 1 wrong at 25,
85 and 100 C. An input at VMID - 10% (0.535 V) then sat just under the NTI's switching point (0.537 V
at 25 C), the NTI output stayed at 1.01, 0.52 and 0.36 V in place of 0, and at 25 C the dual-rail PTI
read 0 in place of 2 as well. This is the chain that R6 describes.

## Power-up bench

benches/powerup/powerup.sp ramps VPWR and VMID over 1 us each in three copies of the same circuit: VMID
before VPWR, with it, and after it. Each copy holds an axt_tiem_1, an axt_conb_1, three axt_nti_1 and
three axt_pti_1, with the literal inputs at VGND, at the tie's TM and at VPWR. HI and LO of the conb
are unloaded. At 5 us every output must
read its level within 10% of VDD (powerup_wrong), and the peak VMID current over the three sequences
is vmid_peak_ua.

We bound vmid_peak_ua at 1 uA. A pfet with its source on VMID in a well on VPWR is a forward-biased
junction while VPWR is down, and the review's finding R4 measured 52 uA for one 2 um device at 25 C.
None of the cells in the bench has diffusion on VMID, so the peak is the current that charges the
VMID net and the literal inputs on TM. The largest peak came with VMID rising after VPWR.

| corner | powerup_wrong 25 C | powerup_wrong 100 C | vmid_peak_ua 25 C | vmid_peak_ua 100 C |
|---|---|---|---|---|
| tt | 0 | 0 | 0.0416 | 0.0380 |
| ss | 0 | 0 | 0.0383 | 0.0345 |

These figures come from `signoff sim signoff/axtern.toml powerup` at each corner, with axt_conb_1 in
the bench.

Note that VMID must still never exceed VPWR in use. The bench bounds what the cells draw when it does,
and a cell that puts diffusion on VMID will show the R4 current here.

## Tests

tests/test_truth.py covers the reading at each side of the 10% limit, the worst swing error and static
current with unequal values in both orders, garbled, missing and erroneous ngspice output, a start that
was not imposed, an Icarus failure, a header that disagrees with sign-off's supplies, and the command's
one-line errors. It compares the settled output and supply currents of the NTI at A = VMID with a DC
operating point of the same netlist (tests/cases/truth/nti_op.sp). tests/test_verilog.py runs every
Verilog model in cells/ against the evaluator on every vector. tests/test_cascade.py and
tests/test_powerup.py run the two decks with ideal stand-ins for the cells, so their reading is tested
at the 10% limit without the models.
