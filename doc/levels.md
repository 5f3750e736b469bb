# Logic levels

axtern carries level 0 on VGND, level 2 on VPWR (VDD) and level 1 on VMID, a third supply that
enters each cell on the met2 strap. VDD is the kit's supply at each corner. VMID is set per corner
from our own DC sweeps of the two literal generators, so that a level-1 signal that has strayed by
the full 10% of VDD that the swing rule allows is still read as level 1 by the next NTI and PTI.

| corner | process | VDD (V) | sign-off temperature | VMID (V) | 20 mV margin rule |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 25 C (the kit's tt_025C_1v80) | 0.8048 | met |
| ss | ss | 1.60 | 100 C (the kit's ss_100C_1v60) | 0.7369 | met |
| ff | ff | 1.95 | recorded only (the kit's ff_100C_1v95) | 0.8327 | met |
| sf | sf | 1.80 | recorded only | 0.7471 | met |
| fs | fs | 1.80 | recorded only | 0.8650 | met |

The figures live in tech/levels.toml, which only `python -m axtern.levels sweep` writes. `python -m
axtern.levels corners --out FILE` writes the sign-off [[corner]] tables from it with `params = {vmid =
...}`, and `python -m axtern.levels table` prints the tables of this note. With `--lib PATTERN` (for
example `lib/axtern__{lib_corner}.lib`) each corner also names its Liberty file, where lib_corner is
the kit's name for the corner (tt_025C_1v80, ss_100C_1v60).

## Margins

Each corner is swept at its process and VDD at 25, 85 and 100 C. The worst NTI switching point is
the highest over the three temperatures and the worst PTI switching point the lowest. Four margins
are computed per corner, in mV:

| margin | definition |
|---|---|
| nti_margin_mv | VMID - worst NTI Vsw - 0.1 VDD |
| pti_margin_mv | worst PTI Vsw - VMID - 0.1 VDD |
| nti_low_margin_mv | lowest NTI Vsw - 0.1 VDD, so that a legal level 0 is never read as 1 |
| pti_high_margin_mv | 0.9 VDD - highest PTI Vsw, so that a legal level 2 is never read as 1 |

Every margin must be at least 20 mV. The first two are the specification's nti_margin_mv and
pti_margin_mv rows. The last two do not depend on VMID. The first two leave a window for VMID, from
the NTI's bound (worst NTI Vsw + 0.1 VDD + 20 mV) up to the PTI's bound (worst PTI Vsw - 0.1 VDD -
20 mV). When the window is empty or a margin is short at a sign-off corner, `axtern.levels sweep`
fails, because then a chain can misread level 1 (the design review's finding R6).

## Placing VMID

VMID is placed low in the window, at the worst NTI Vsw + 0.1 VDD + 40 mV, which leaves the NTI
twice the 20 mV limit. It is capped at the middle of the window, so that a narrow window still
shares its width between the two literals, and it never goes under the NTI's own bound. The result
is rounded to 0.1 mV. At every swept corner the rule gives the NTI exactly 40.0 mV, and the cap at
the middle was not reached.

We place VMID low rather than at the middle of the window for these reasons:

- Inside dual-rail cells every literal is an NTI, and the PTI of A is the inverse of the NTI of AN.
  The NTI margin is therefore the one that matters most in the library, and it is the only margin
  that shrinks as VMID falls. The extra 20 mV over the limit covers what the sweep leaves out
  (layout parasitics moved the extracted NTI by at most 0.2 mV, see "After extraction", and
  mismatch was not simulated).
- The PTI margin grows as VMID falls. With axt_pti_1's diode stack the PTI keeps 181.1 mV at ss and
  160.0 mV at sf, so nothing is gained for it by a higher VMID.
- A transmission pair pulling a node down to VMID loses gate drive on its nfet as VMID rises (R13).
  The review measured two 1.5/0.15 pairs in series, from VDD to within 10% of VMID at ss 25 C, at
  1.47 ns with VMID 0.695 V and 4.05 ns with 0.797 V. The middle of the ss window is now 0.8075 V,
  above both.
- The first-stage pull-up of axt_pti_1 has only VDD - VMID on its gate when its input falls from 2
  to 1 (R11). With a 0.42 um pull-up the review measured that edge at 5.85 ns with VMID 0.695 V and
  27.9 ns with 0.797 V (ss 25 C, input 2 to VMID), so a lower VMID speeds it up as well. The drawn
  cell takes 3.011 ns at the new ss VMID (see "After extraction").

A lower VMID has one cost. The NTI's overdrive for a level-1 input at the low end of the swing rule
(VMID - 10%) is its margin, so its edge slows as VMID falls. The dual-rail literal (the
inverse of the NTI of AN) for AN stepping from 0 to VMID - 10% takes 5.97 ns at ss 25 C with VMID
0.797 V, 18.9 ns with 0.737 V, and never switches with 0.695 V (doc/sizing.md, section "Edges at
ss"). The extracted cells gave 19.06 ns at the new ss VMID (see "After extraction"). This is why VMID
is not placed closer to the NTI's bound than twice the limit.

The ss VMID of 0.7369 V lies between the two VMIDs that the review measured, 42 mV over the first
landing's 0.6948 V. The tt VMID is 0.8048 V.

## Skew corners

The sf and fs corners of the kit's combined models are swept at 1.80 V beside ff, at 25, 85 and
100 C. They are recorded only and are not sign-off corners, so `make cells` never writes them into
signoff/axtern.corners.toml. Each gets its own VMID by the same rule, and with axt_pti_1 both meet
every margin (sf 160.0 mV for the PTI, fs 198.4 mV for the PTI from level 2).

A miss at a recorded corner is reported but does not fail the sweep:

- the corner's table in tech/levels.toml has `meets_limit = false`,
- `python -m axtern.levels sweep` prints one line per such corner on standard error, for example
  `miss at recorded corner sf: pti_margin_mv -30.0 mV (recorded only, so the sweep still passes)`,
  and exits with 0.

A miss at a sign-off corner writes the file too and then exits with 1, naming every missed corner,
sign-off and recorded. Where the window is empty, VMID stays on the NTI's bound, so the NTI keeps
20 mV and the PTI takes the whole shortfall, which is what review finding R12 asks of the skew
corners.

Note that the skew corners differ in die, not in supply, so one 1.80 V VMID would have to serve tt,
sf and fs at once. From the switching points in tech/levels.toml that VMID must lie between 0.8450 V
(the fs NTI bound, 0.6450 + 0.18 + 0.02 V) and 0.8871 V (the sf PTI bound, 1.0871 - 0.18 - 0.02 V).
The tt VMID of 0.8048 V is 40.2 mV under that range, and with it the NTI would keep -20.2 mV at fs.
VMID per corner assumes that the VMID supply is set for the die's corner.

## Benches

The decks are benches/levels/nti.sp (one hvt pfet over one nfet), benches/levels/pti.sp (one hvt
pfet over two equal nfets in series) and benches/levels/pti_diode.sp (the diode-stack PTI of
axt_pti_1, seven devices). Each includes a header that `axtern.spice` writes for the run (model
section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, `.temp`, `vdd`, `vmid` and the
device sizes), and uses `.option gmin=1e-15` so that off-currents are not floored by gmin. Every
device is sized by its role (`up_w`, `up_l`, `up_m` and so on), and a device drawn as several
parallel fingers is given its finger width and an ngspice multiplier, as in the cell's schematic.
In tech/levels.toml each device carries `count`, the devices in series, and `fingers`, the
parallel devices of width w. One run holds:

- a DC sweep of the input in steps of VDD/2000 (at most 0.98 mV), with Vsw taken where the output
  crosses VDD/2 by interpolation. The first and last crossings must agree within 1 mV.
- operating points at inputs 0, VMID - 0.1 VDD, VMID, VMID + 0.1 VDD and VDD, each on its own copy
  with its own VPWR source, for the output level and the static VPWR current.
- the output current with the output held at VDD/2 and the input at 0 (pull-up drive) or at VDD
  (pull-down drive).

Each run has its own folder under build/levels/ with a one-thread .spiceinit, and at most three
ngspice processes run at once. The sweep has two passes. The first runs every candidate with VMID
at VDD/2 and gives the switching points, from which the pair is chosen and VMID placed. The second
runs the chosen pair at the placed VMID for the output levels and currents, and its switching points
must repeat the first pass within 0.5 mV.

The figures are for the devices as drawn, in finger width and count, but without layout parasitics,
and they are DC only. The extracted cells are compared with them under "After extraction".

## Candidates

The NTI is a skewed inverter whose hvt pull-up is much weaker than its nfet, so it switches near the
nfet threshold. The PTI is the diode stack of axt_pti_1 (study S2): an input nfet over a
diode-connected nfet under an hvt pull-up, restored by two inverters. Its first stage switches when
the input exceeds two nfet thresholds. The [pti] table of tech/levels.toml names each device by its
role:

| role | device | gate | drain | source |
|---|---|---|---|---|
| up | first-stage pull-up, pfet_01v8_hvt | A | stage | VPWR |
| down | input nfet | A | stage | stack |
| diode | diode-connected nfet | stack | stack | VGND |
| mid_up, mid_down | inner inverter | stage | inner | VPWR, VGND |
| out_up, out_down | output inverter | inner | Y | VPWR, VGND |

Only pti_d, the devices of axt_pti_1, competes as a PTI. Study S2 sized its pull-up for the slow edge
from 2 to 1 (R11), which this sweep does not measure, so pti_e (the planning seven-device form with
a 0.42 um pull-up) is swept for comparison only. The ratioed PTIs of the first landing (pti_a, pti_b,
pti_c) are too long for the row and are swept for comparison only as well. A test holds the
schematic of axt_pti_1 to the [pti] table role by role.

A 1 um finger is never drawn in the row, so every NTI whose nfet is 1 um wide (nti_b, nti_e, nti_f
and nti_g) is swept as two 0.5 um fingers. In the sizes column "m=2" marks two such fingers in
parallel, and "2 x" marks the ratioed PTI's two devices in series.

The window margin is the least over the sign-off corners of the four margins with VMID at the middle
of the window, which is the most that both central margins can hold at once. It does not depend on
the placement rule. Each NTI is paired with pti_d and each PTI with nti_g. The pull-up drive of an
NTI is its slow edge, and the drive columns of a diode-stack PTI are those of its output inverter.

| candidate | sizes (W/L um) | Vsw tt (V) | Vsw ss (V) | Vsw ff (V) | Vsw sf (V) | Vsw fs (V) | window margin (mV) | I(VPWR) at VDD/2, tt 25 C (nA) | pull-up drive, ss 25 C (uA) | pull-down drive, ss 25 C (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| nti_a | P 0.42/1 ; N 0.42/0.35 | 0.637 to 0.637 | 0.574 to 0.582 | 0.660 to 0.665 | 0.572 to 0.573 | 0.705 to 0.705 | 88.1 | 12.7 | 4.39 | 71.3 |
| nti_b | P 0.42/1 ; N 0.5/0.35 m=2 | 0.598 to 0.608 | 0.549 to 0.550 | 0.615 to 0.630 | 0.538 to 0.548 | 0.661 to 0.671 | 103.9 | 12.7 | 4.39 | 172 |
| nti_c | P 0.42/1 ; N 0.42/0.15 | 0.648 to 0.656 | 0.615 to 0.616 | 0.648 to 0.665 | 0.550 to 0.560 | 0.750 to 0.755 | 70.9 | 12.7 | 4.39 | 95.7 |
| nti_d | P 0.42/1 ; N 0.65/0.35 | 0.627 to 0.630 | 0.562 to 0.568 | 0.655 to 0.664 | 0.572 to 0.576 | 0.684 to 0.688 | 95.1 | 12.7 | 4.39 | 114 |
| nti_e | P 0.42/1 ; N 0.5/0.18 m=2 | 0.599 to 0.613 | 0.568 to 0.570 | 0.600 to 0.622 | 0.519 to 0.535 | 0.681 to 0.694 | 93.9 | 12.7 | 4.39 | 226 |
| nti_f | P 0.42/1.5 ; N 0.5/0.35 m=2 | 0.579 to 0.595 | 0.540 to 0.544 | 0.590 to 0.611 | 0.521 to 0.537 | 0.640 to 0.656 | 106.9 | 8.85 | 3.01 | 172 |
| nti_g | P 0.42/2 ; N 0.5/0.35 m=2 | 0.565 to 0.585 | 0.529 to 0.537 | 0.573 to 0.598 | 0.507 to 0.527 | 0.625 to 0.645 | 110.6 | 6.54 | 2.17 | 172 |
| pti_a | P 4/0.15 ; N 2 x 0.42/8 | 1.055 to 1.199 | 0.853 to 0.979 | 1.213 to 1.356 | 0.987 to 1.131 | 1.133 to 1.278 | -2.1 | 324 | 263 | 2.14 |
| pti_b | P 2/0.15 ; N 2 x 0.42/8 | 1.026 to 1.166 | 0.828 to 0.949 | 1.204 to 1.352 | 0.954 to 1.093 | 1.110 to 1.251 | -14.7 | 324 | 128 | 2.14 |
| pti_c | P 4/0.15 ; N 2 x 0.42/16 | 1.089 to 1.239 | 0.878 to 1.012 | 1.251 to 1.403 | 1.020 to 1.170 | 1.167 to 1.319 | 10.6 | 170 | 263 | 1.1 |
| pti_d | P 1/0.15 m=4 ; N 0.5/0.15 ; diode 0.5/0.15 m=3 ; mid P 0.42/0.15, N 0.42/0.15 ; out P 1/0.15, N 0.42/0.15 | 1.220 to 1.282 | 1.078 to 1.134 | 1.351 to 1.425 | 1.087 to 1.152 | 1.363 to 1.422 | 110.6 | 2.43 | 61.4 | 95.7 |
| pti_e | P 0.42/0.15 ; N 0.42/0.15 ; diode 0.42/0.15 ; mid P 0.42/0.15, N 0.42/0.15 ; out P 1/0.15, N 0.42/0.15 | 1.175 to 1.207 | 1.056 to 1.080 | 1.283 to 1.322 | 0.995 to 1.031 | 1.368 to 1.397 | 99.8 | 0.838 | 61.4 | 95.7 |

## NTI choice

The library's NTI is **nti_g: pfet_01v8_hvt W/L 0.42/2 over nfet_01v8 W/L 0.5/0.35 with two
fingers**, 1 um of nfet in all. The pair is chosen on the sign-off corners (tt and ss) only, because
a recorded corner must not decide the library. The rule takes the pair with the largest window
margin among NTIs that fit a small cell (every finger at most 1 um wide and 2 um long), and a pair
within 0.5 mV of the best goes to the smaller gate area. With pti_d, nti_g leads with 110.6 mV,
3.7 mV ahead of nti_f.

We model the pull-down as drawn in axt_nti_1, two parallel 0.5 um fingers, because narrow nfets
switch lower than one wide device of the same total width (the narrow-width effect in the kit's
nfet model). The schematic has M1 as W=0.5 L=0.35 with mult=2, which netlists as m=2.

- A weaker pull-up moves the NTI switching point down at every corner. Lengthening the hvt pull-up
  from 1 to 2 um over the same nfet (nti_b to nti_g) lowers Vsw by 12.5 to 33.8 mV at tt and ss.
- It also halves the NTI's static current with its input near VMID (12.7 to 6.54 nA at VDD/2, tt,
  25 C), and that current is the library's main leakage term.
- The price is pull-up drive, 2.17 uA at ss 25 C against 4.39 uA for a 1 um pull-up, and we go no
  longer than 2 um.
- No nfet wider than 1 um in all was swept, and a shorter channel does not help. The 0.42/0.15
  nfet (nti_c) switches highest of all at tt and ss, and the 0.18 um fingers of nti_e switch above
  the 0.35 um fingers of nti_b at ss, so the shortest channel is the weakest near threshold.

## Output levels near VMID

A margin of 20 mV past the switching point only puts the output on the correct side of VDD/2. With
the diode stack the PTI output is at its rail to 1 mV with the input at VMID + 10% at every corner
and temperature, because the two inverters restore it. The NTI's output with its input at VMID - 10%
stays within 38 mV of ground at every corner (0.0376 V at ff 25 C at worst). The cascade bench of
the design review (literal inputs at VMID +- 10% of VDD) will judge whether the next stage restores
such levels.

## Static current

With an input at or near VMID both devices of a literal conduct. At tt 25 C the NTI draws 36.3 nA
with its input at VMID and 319 nA at VMID - 10%. The diode-stack PTI draws far less, 0.716 nA at VMID
and 7.17 nA at VMID + 10%, because the input nfet sees only its gate voltage less the diode's
drop. The highest static current of the chosen pair is the NTI's 1436 nA at ff 100 C with its input
at VMID - 10%. With inputs at 0 or VDD the NTI draws at most 0.054 nA at any corner, and the PTI at
most 3.02 nA (input at VDD, ff 100 C), which is leakage of its 4 um first-stage pull-up.

## After extraction

The extracted axt_nti_1 and axt_pti_1 are run on the sign-off margin benches (margin_nti with
benches/levels/nti_cell.sp, margin_pti with benches/levels/pti_cell.sp) at the VMID of each sign-off
corner by `signoff run signoff/axtern.toml --only spec`, after `make cells`. Each switching point is
within 0.2 mV of the study's at every temperature of both corners.

| cell | corner | VDD (V) | VMID (V) | temperature | Vsw (mV) | Vsw in the study (mV) | margin_mv | low or high margin (mV) |
|---|---|---|---|---|---|---|---|---|
| axt_nti_1 | tt | 1.80 | 0.8048 | 25 C | 584.83 | 584.8 | 39.97 | 404.83 |
| axt_nti_1 | tt | 1.80 | 0.8048 | 85 C | 568.78 | 568.8 | 56.02 | 388.78 |
| axt_nti_1 | tt | 1.80 | 0.8048 | 100 C | 564.62 | 564.6 | 60.18 | 384.62 |
| axt_nti_1 | ss | 1.60 | 0.7369 | 25 C | 537.01 | 536.9 | 39.89 | 377.01 |
| axt_nti_1 | ss | 1.60 | 0.7369 | 85 C | 531.28 | 531.1 | 45.62 | 371.28 |
| axt_nti_1 | ss | 1.60 | 0.7369 | 100 C | 528.87 | 528.7 | 48.03 | 368.87 |
| axt_pti_1 | tt | 1.80 | 0.8048 | 25 C | 1219.96 | 1220.0 | 235.16 | 400.04 |
| axt_pti_1 | tt | 1.80 | 0.8048 | 85 C | 1269.21 | 1269.2 | 284.41 | 350.79 |
| axt_pti_1 | tt | 1.80 | 0.8048 | 100 C | 1281.59 | 1281.6 | 296.78 | 338.42 |
| axt_pti_1 | ss | 1.60 | 0.7369 | 25 C | 1078.00 | 1078.0 | 181.10 | 362.00 |
| axt_pti_1 | ss | 1.60 | 0.7369 | 85 C | 1122.80 | 1122.9 | 225.90 | 317.20 |
| axt_pti_1 | ss | 1.60 | 0.7369 | 100 C | 1134.00 | 1134.1 | 237.10 | 306.00 |

For the NTI, margin_mv is VMID - Vsw - 0.1 VDD and the low margin is Vsw - 0.1 VDD. For the PTI,
margin_mv is Vsw - VMID - 0.1 VDD and the high margin is 0.9 VDD - Vsw. The sign-off rows
nti_low_margin_mv and pti_high_margin_mv (at least 20 mV over 25, 85 and 100 C) are met with
368.87 mV and 306.00 mV at worst. margin_mv is at least 39.89 mV for the NTI and 181.10 mV for the
PTI, over the specification's 20 mV, but the specification's nti_margin_mv and pti_margin_mv rows
take their figure from the truth benches, which are not built yet.

Each bench takes VDD and VMID from sign-off's environment (SIGNOFF_VDD and SIGNOFF_VMID) and refuses
to run when either differs from the header's `.param vdd` or `.param vmid` by more than 0.1 mV, the
step to which VMID is written.

The same run gave the edge_pti figures at the new VMIDs. At ss 25 C (VMID 0.7369 V) the output of
axt_pti_1 takes 3.011 ns for an input step from 2 to VMID and 29.88 ns from 2 to VMID + 10%, against
1.647 ns and 19.06 ns for the dual-rail literal, and pti_fall_to_1_ratio is 1.828 at worst (limit 2).

## Results

Produced by `python -m axtern.levels sweep` (210 ngspice runs, 1060 s with three at a time on a
shared machine) and printed by `python -m axtern.levels table`.

<!-- Generated by `python -m axtern.levels table` from tech/levels.toml; do not edit. -->

### tt: tt, 1.80 V, VMID = 0.8048 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5848 | 0.5688 | 0.5646 |
| NTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| NTI | output at VMID - 10% (V) | 0.023 | 0.025 | 0.025 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.002 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 3.0e-04 | 7.9e-03 | 0.0155 |
| NTI | I(VPWR) at VMID - 10% (nA) | 319 | 534 | 589 |
| NTI | I(VPWR) at VMID (nA) | 36.3 | 122 | 151 |
| NTI | I(VPWR) at VMID + 10% (nA) | 1.13 | 9.09 | 13.7 |
| NTI | I(VPWR) at VDD (nA) | 1.2e-03 | 1.2e-03 | 1.2e-03 |
| PTI | Vsw (V) | 1.2200 | 1.2692 | 1.2816 |
| PTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID - 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID + 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 2.3e-03 | 5.2e-03 | 9.1e-03 |
| PTI | I(VPWR) at VMID - 10% (nA) | 0.0723 | 0.908 | 1.51 |
| PTI | I(VPWR) at VMID (nA) | 0.716 | 6.16 | 9.46 |
| PTI | I(VPWR) at VMID + 10% (nA) | 7.17 | 40.6 | 57.3 |
| PTI | I(VPWR) at VDD (nA) | 6.2e-03 | 0.0279 | 0.0671 |

| margin (mV) | tt |
|---|---|
| nti_margin_mv | 40.0 |
| pti_margin_mv | 235.2 |
| nti_low_margin_mv | 384.6 |
| pti_high_margin_mv | 338.4 |
| 20 mV limit | meets |

### ss: ss, 1.60 V, VMID = 0.7369 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5369 | 0.5311 | 0.5287 |
| NTI | output at 0 (V) | 1.600 | 1.600 | 1.600 |
| NTI | output at VMID - 10% (V) | 0.011 | 0.017 | 0.018 |
| NTI | output at VMID (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 1.3e-04 | 3.7e-03 | 7.4e-03 |
| NTI | I(VPWR) at VMID - 10% (nA) | 34.1 | 110 | 135 |
| NTI | I(VPWR) at VMID (nA) | 1.51 | 11.5 | 17.1 |
| NTI | I(VPWR) at VMID + 10% (nA) | 0.0372 | 0.625 | 1.08 |
| NTI | I(VPWR) at VDD (nA) | 3.7e-04 | 3.7e-04 | 3.7e-04 |
| PTI | Vsw (V) | 1.0780 | 1.1229 | 1.1341 |
| PTI | output at 0 (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID - 10% (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID + 10% (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 6.3e-04 | 8.3e-04 | 1.1e-03 |
| PTI | I(VPWR) at VMID - 10% (nA) | 5.9e-03 | 0.104 | 0.188 |
| PTI | I(VPWR) at VMID (nA) | 0.0458 | 0.618 | 1.04 |
| PTI | I(VPWR) at VMID + 10% (nA) | 0.393 | 3.67 | 5.72 |
| PTI | I(VPWR) at VDD (nA) | 6.2e-04 | 1.8e-03 | 3.7e-03 |

| margin (mV) | ss |
|---|---|
| nti_margin_mv | 40.0 |
| pti_margin_mv | 181.1 |
| nti_low_margin_mv | 368.7 |
| pti_high_margin_mv | 305.9 |
| 20 mV limit | meets |

### ff: ff, 1.95 V, VMID = 0.8327 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5977 | 0.5780 | 0.5734 |
| NTI | output at 0 (V) | 1.950 | 1.950 | 1.950 |
| NTI | output at VMID - 10% (V) | 0.038 | 0.036 | 0.036 |
| NTI | output at VMID (V) | 0.002 | 0.003 | 0.004 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 7.5e-04 | 0.0178 | 0.0337 |
| NTI | I(VPWR) at VMID - 10% (nA) | 1042 | 1359 | 1436 |
| NTI | I(VPWR) at VMID (nA) | 253 | 478 | 539 |
| NTI | I(VPWR) at VMID + 10% (nA) | 16.7 | 73.1 | 96.1 |
| NTI | I(VPWR) at VDD (nA) | 2.3e-03 | 2.3e-03 | 2.3e-03 |
| PTI | Vsw (V) | 1.3509 | 1.4098 | 1.4248 |
| PTI | output at 0 (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID - 10% (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID + 10% (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 5.4e-03 | 0.0366 | 0.0787 |
| PTI | I(VPWR) at VMID - 10% (nA) | 0.312 | 3.27 | 5.24 |
| PTI | I(VPWR) at VMID (nA) | 3.81 | 25.9 | 37.8 |
| PTI | I(VPWR) at VMID + 10% (nA) | 45.1 | 193 | 256 |
| PTI | I(VPWR) at VDD (nA) | 0.0515 | 1.19 | 3.02 |

| margin (mV) | ff |
|---|---|
| nti_margin_mv | 40.0 |
| pti_margin_mv | 323.2 |
| nti_low_margin_mv | 378.4 |
| pti_high_margin_mv | 330.2 |
| 20 mV limit | meets |

### sf: sf, 1.80 V, VMID = 0.7471 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5271 | 0.5109 | 0.5067 |
| NTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| NTI | output at VMID - 10% (V) | 0.023 | 0.025 | 0.025 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.002 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 1.4e-03 | 0.0294 | 0.0544 |
| NTI | I(VPWR) at VMID - 10% (nA) | 340 | 560 | 616 |
| NTI | I(VPWR) at VMID (nA) | 40.5 | 132 | 162 |
| NTI | I(VPWR) at VMID + 10% (nA) | 1.3 | 10.2 | 15.3 |
| NTI | I(VPWR) at VDD (nA) | 1.2e-03 | 1.2e-03 | 1.2e-03 |
| PTI | Vsw (V) | 1.0871 | 1.1389 | 1.1520 |
| PTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID - 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID + 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 3.2e-03 | 0.0296 | 0.0559 |
| PTI | I(VPWR) at VMID - 10% (nA) | 0.491 | 4.53 | 7.05 |
| PTI | I(VPWR) at VMID (nA) | 4.89 | 29.8 | 42.7 |
| PTI | I(VPWR) at VMID + 10% (nA) | 46 | 183 | 239 |
| PTI | I(VPWR) at VDD (nA) | 0.0134 | 0.0375 | 0.0599 |

| margin (mV) | sf |
|---|---|
| nti_margin_mv | 40.0 |
| pti_margin_mv | 160.0 |
| nti_low_margin_mv | 326.7 |
| pti_high_margin_mv | 468.0 |
| 20 mV limit | meets |

### fs: fs, 1.80 V, VMID = 0.8650 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.6450 | 0.6288 | 0.6247 |
| NTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| NTI | output at VMID - 10% (V) | 0.023 | 0.024 | 0.025 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.002 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 8.0e-05 | 2.1e-03 | 4.4e-03 |
| NTI | I(VPWR) at VMID - 10% (nA) | 316 | 529 | 583 |
| NTI | I(VPWR) at VMID (nA) | 36.1 | 121 | 150 |
| NTI | I(VPWR) at VMID + 10% (nA) | 1.13 | 9.04 | 13.6 |
| NTI | I(VPWR) at VDD (nA) | 1.2e-03 | 1.2e-03 | 1.2e-03 |
| PTI | Vsw (V) | 1.3630 | 1.4098 | 1.4216 |
| PTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID - 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID + 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 2.7e-03 | 0.0362 | 0.0845 |
| PTI | I(VPWR) at VMID - 10% (nA) | 0.0128 | 0.217 | 0.407 |
| PTI | I(VPWR) at VMID (nA) | 0.107 | 1.29 | 2.14 |
| PTI | I(VPWR) at VMID + 10% (nA) | 1.07 | 8.6 | 13 |
| PTI | I(VPWR) at VDD (nA) | 4.2e-03 | 0.192 | 0.533 |

| margin (mV) | fs |
|---|---|
| nti_margin_mv | 40.0 |
| pti_margin_mv | 318.0 |
| nti_low_margin_mv | 444.7 |
| pti_high_margin_mv | 198.4 |
| 20 mV limit | meets |

## Not covered

- Temperatures below 25 C and VDD other than the corners above were not swept.
- Mismatch was not simulated, so the margins are for nominal devices only.
- Layout parasitics were checked for the two literal cells' switching points only (see "After
  extraction"). No cascade of literals was run here.
- The edge of a transmission pair pulling a node down to VMID was not simulated at the new VMIDs.
  The figures quoted for it under "Placing VMID" are the design review's (finding R13).
- The skew corners were not run on the extracted cells, and no single 1.80 V VMID for tt, sf and fs
  was simulated.
