# Logic levels

axtern carries level 0 on VGND, level 2 on VPWR (VDD) and level 1 on VMID, a third supply that
enters each cell on the met2 strap. VDD is the kit's supply at each corner. VMID is set per corner
from our own DC sweeps of the two literal generators, so that a level-1 signal that has strayed by
the full 10% of VDD that the swing rule allows is still read as level 1 by the next NTI and PTI.

| corner | process | VDD (V) | sign-off temperature | VMID (V) | 20 mV margin rule |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 25 C (the kit's tt_025C_1v80) | 0.8199 | met |
| ss | ss | 1.60 | 100 C (the kit's ss_100C_1v60) | 0.6948 | missed, see below |
| ff | ff | 1.95 | recorded only (the kit's ff_100C_1v95) | 0.9055 | met |

The figures live in tech/levels.toml, which only `python -m axtern.levels sweep` writes. `python -m
axtern.levels corners --out FILE` writes the sign-off [[corner]] tables from it with `params = {vmid =
...}`, and `python -m axtern.levels table` prints the tables of this note. With `--lib PATTERN` (for
example `lib/axtern__{lib_corner}.lib`) each corner also names its Liberty file, where lib_corner is
the kit's name for the corner (tt_025C_1v80, ss_100C_1v60).

## Placing VMID

Each corner is swept at its process and VDD at 25, 85 and 100 C. VMID is fixed once per corner, at
the midpoint between the worst NTI switching point (the highest over the three temperatures) and the
worst PTI switching point (the lowest), rounded to 0.1 mV. Four margins are then computed, in mV:

| margin | definition |
|---|---|
| nti_margin_mv | VMID - worst NTI Vsw - 0.1 VDD |
| pti_margin_mv | worst PTI Vsw - VMID - 0.1 VDD |
| nti_low_margin_mv | lowest NTI Vsw - 0.1 VDD, so that a legal level 0 is never read as 1 |
| pti_high_margin_mv | 0.9 VDD - highest PTI Vsw, so that a legal level 2 is never read as 1 |

Every margin must be at least 20 mV. The first two are the specification's nti_margin_mv and
pti_margin_mv rows, and the midpoint makes them equal. The last two do not depend on VMID. When any
margin is short, `axtern.levels` raises, because then no VMID exists that serves both literals over
the corner's temperature range (the design review's finding R6 shows such a chain misreading level 1).

## Benches

The decks are benches/levels/nti.sp (one hvt pfet over one nfet) and benches/levels/pti.sp (one hvt
pfet over two equal nfets in series). Each includes a header that `axtern.spice` writes for the run
(model section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, `.temp`, `vdd`, `vmid` and
the device sizes), and uses `.option gmin=1e-15` so that off-currents are not floored by gmin. A
device drawn as several parallel fingers is given its finger width and an ngspice multiplier
(`m={up_m}` and `m={down_m}`), as in the cell's schematic. In tech/levels.toml each device carries
`count`, the devices in series, and `fingers`, the parallel devices of width w. One run holds:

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
and they are DC only. The extracted NTI cell is compared with them under "After extraction".

## Candidates

The NTI is a skewed inverter whose hvt pull-up is much weaker than its nfet, so it switches near the
nfet threshold. The PTI is the ratioed one of the planning sweep, a wide hvt pull-up over a long weak
nfet stack, so it switches near VDD less the hvt threshold. pti_c, with twice the pull-down length,
was swept for comparison and cannot be chosen.

A 1 um finger is never drawn in the row, so every NTI whose nfet is 1 um wide (nti_b, nti_e, nti_f
and nti_g) is swept as two 0.5 um fingers. In the sizes column "m=2" marks two such fingers in
parallel, and "2 x" marks the PTI's two devices in series.

| candidate | sizes (W/L um) | Vsw tt (V) | Vsw ss (V) | Vsw ff (V) | worst margin (mV) | I(VPWR) at VDD/2, tt 25 C (nA) | pull-up drive, ss 25 C (uA) | pull-down drive, ss 25 C (uA) |
|---|---|---|---|---|---|---|---|---|
| nti_a | P 0.42/1 ; N 0.42/0.35 | 0.637 to 0.637 | 0.574 to 0.582 | 0.660 to 0.665 | -24.6 | 12.7 | 4.39 | 71.3 |
| nti_b | P 0.42/1 ; N 0.5/0.35 m=2 | 0.598 to 0.608 | 0.549 to 0.550 | 0.615 to 0.630 | -8.8 | 12.7 | 4.39 | 172 |
| nti_c | P 0.42/1 ; N 0.42/0.15 | 0.648 to 0.656 | 0.615 to 0.616 | 0.648 to 0.665 | -41.8 | 12.7 | 4.39 | 95.7 |
| nti_d | P 0.42/1 ; N 0.65/0.35 | 0.627 to 0.630 | 0.562 to 0.568 | 0.655 to 0.664 | -17.5 | 12.7 | 4.39 | 114 |
| nti_e | P 0.42/1 ; N 0.5/0.18 m=2 | 0.599 to 0.613 | 0.568 to 0.570 | 0.600 to 0.622 | -18.8 | 12.7 | 4.39 | 226 |
| nti_f | P 0.42/1.5 ; N 0.5/0.35 m=2 | 0.579 to 0.595 | 0.540 to 0.544 | 0.590 to 0.611 | -5.8 | 8.85 | 3.01 | 172 |
| nti_g | P 0.42/2 ; N 0.5/0.35 m=2 | 0.565 to 0.585 | 0.529 to 0.537 | 0.573 to 0.598 | -2.1 | 6.54 | 2.17 | 172 |
| pti_a | P 4/0.15 ; N 2 x 0.42/8 | 1.055 to 1.199 | 0.853 to 0.979 | 1.213 to 1.356 | -2.1 | 324 | 263 | 2.14 |
| pti_b | P 2/0.15 ; N 2 x 0.42/8 | 1.026 to 1.166 | 0.828 to 0.949 | 1.204 to 1.352 | -14.7 | 324 | 128 | 2.14 |
| pti_c | P 4/0.15 ; N 2 x 0.42/16 | 1.089 to 1.239 | 0.878 to 1.012 | 1.251 to 1.403 | 10.5 | 170 | 263 | 1.1 |

The worst margin is that of the pair over the three corners, each NTI paired with pti_a and each PTI
with nti_g. The pull-up drive of an NTI and the pull-down drive of a PTI are their slow edges.

## NTI choice

The library's NTI is **nti_g: pfet_01v8_hvt W/L 0.42/2 over nfet_01v8 W/L 0.5/0.35 with two
fingers**, 1 um of nfet in all. The choice rule takes the pair with the largest worst margin over the
three corners among NTIs that fit a small cell (every finger at most 1 um wide and 2 um long), and a
pair within 0.5 mV of the best goes to the smaller gate area.

We model the pull-down as drawn in axt_nti_1, two parallel 0.5 um fingers, because narrow nfets
switch lower than one wide device of the same total width (the narrow-width effect in the kit's
nfet model). The study first described the pull-down as a single 1 um device, which put the tt 25 C
switching point at 603.4 mV. The extracted cell switches at 584.8 mV there (`signoff sim
signoff/axtern.toml margin_nti --corner tt`), 18.6 mV lower, and the study now gives the same
584.8 mV. The schematic has M1 as W=0.5 L=0.35 with mult=2, which netlists as m=2.

- A weaker pull-up moves the NTI switching point down at every corner. Lengthening the hvt pull-up
  from 1 to 2 um over the same nfet (nti_b to nti_g) lowers Vsw by 12.5 to 41.5 mV and raises the
  tt margin from 43.4 mV to 55.0 mV.
- It also halves the NTI's static current with its input near VMID (12.7 to 6.54 nA at VDD/2, tt,
  25 C), and that current is the library's main leakage term.
- The price is pull-up drive, 2.17 uA at ss 25 C against 4.39 uA for a 1 um pull-up. The PTI's
  pull-down gives 2.14 uA there, so nti_g is not the slower literal, and we go no longer than 2 um.
- No nfet wider than 1 um in all was swept, and a shorter channel does not help. The
  0.42/0.15 nfet (nti_c) switches highest of all, higher than the same width at 0.35 um (nti_a), and
  the 0.18 um fingers of nti_e switch above the 0.35 um fingers of nti_b at tt and ss, so the
  shortest channel is the weakest near threshold.

The planning size (nti_b, 0.42/1 over the same two nfet fingers) remains legal but has 11.6 mV less
margin at tt and 6.7 mV less at ss.

## The slow corner misses the rule

At ss, 1.60 V, no candidate pair holds the 20 mV margins over 25 to 100 C, so `python -m
axtern.levels sweep` wrote tech/levels.toml with `meets_limit = false` in the ss corner and then
exited with an error. The ss VMID of 0.6948 V is the midpoint, which leaves -2.1 mV on both sides.

- The PTI sets the limit. Its switching point falls from 0.9786 V at 100 C to 0.8527 V at 25 C,
  because the hvt pull-up's threshold rises in the cold. The NTI's barely moves (0.529 to 0.537 V).
- The window between the worst switching points is 316 mV, and 360 mV is needed.
- Doubling the PTI's pull-down length (pti_c) gains 25 mV at ss 25 C and still leaves only 10.5 mV,
  while the ratioed PTI is already too long for the row at half that length.
- Over 85 and 100 C alone the window would give 51.0 mV, so the failure is in the cold part of the
  ss corner, which the sign-off ss corner (100 C) does not simulate.

The failure shows in the output levels. With the input 10% of VDD below VMID the NTI gives 0.996 V
at 25 C, above VDD/2, and 0.508 and 0.348 V at 85 and 100 C, on the right side of VDD/2 but far from
ground. With the input 10% above VMID the PTI gives 0.739 V at 25 C, under VDD/2. The midpoint shares
the shortfall between the two literals, so at the sign-off point (ss, 100 C) the NTI is left with
6.1 mV and the PTI with 123.8 mV, and the specification's nti_margin_mv row would fail there with
this VMID.

The compact PTI of study S2 must therefore switch at or above 0.8969 V at ss, 1.60 V, 25 C (nti_g's
worst 0.5369 V plus 2 x 180 mV), and at or below 1.42 V at every ss temperature. VMID will be
re-fixed by rerunning the sweep when the compact PTI lands, and this note and tech/levels.toml will
be regenerated with it.

## Output levels near VMID

A margin of 20 mV past the switching point puts the output on the correct side of VDD/2, not within
10% of its rail. At tt 25 C the PTI gives 1.713 V with its input at VMID + 10%, 87 mV under VDD,
because the ratioed PTI has little gain near its switching point. The NTI's outputs at VMID - 10% stay
within 19 mV of ground at tt and ff. The cascade bench of the design review (literal inputs at
VMID +- 10% of VDD) will judge whether the next stage restores such levels.

## Static current

With an input at or near VMID both devices of a literal conduct. At tt 25 C the NTI draws 28.3 nA
and the PTI 198 nA with the input at VMID, and they peak at the input 10% below VMID for the NTI
(280 nA) and 10% above for the PTI (523 nA). At 0 and VDD every literal draws under 0.1 nA at every
corner. The highest static current of the chosen pair is the NTI's 1049 nA at ff 100 C with its input
at VMID - 10%.

## After extraction

The extracted axt_nti_1 is run on the sign-off NTI bench at the VMID of each sign-off corner with
`signoff sim signoff/axtern.toml margin_nti --corner tt --at temp=25,85,100`, and the same with
`--corner ss`. Its switching point is within 0.2 mV of the study's at every temperature of both
corners.

| corner | VDD (V) | VMID (V) | temperature | Vsw (mV) | Vsw in the study (mV) | margin_mv | low_margin_mv |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 0.8199 | 25 C | 584.83 | 584.8 | 55.07 | 404.83 |
| tt | 1.80 | 0.8199 | 85 C | 568.78 | 568.8 | 71.12 | 388.78 |
| tt | 1.80 | 0.8199 | 100 C | 564.62 | 564.6 | 75.28 | 384.62 |
| ss | 1.60 | 0.6948 | 25 C | 537.01 | 536.9 | -2.21 | 377.01 |
| ss | 1.60 | 0.6948 | 85 C | 531.28 | 531.1 | 3.52 | 371.28 |
| ss | 1.60 | 0.6948 | 100 C | 528.87 | 528.7 | 5.93 | 368.87 |

margin_mv is VMID - Vsw - 0.1 VDD at that temperature, and low_margin_mv is Vsw - 0.1 VDD. The
sign-off row nti_low_margin_mv (at least 20 mV) is met with 368.87 mV at worst. margin_mv is under
20 mV at every ss temperature, as the ss corner of the study predicts.

The bench takes VDD and VMID from sign-off's environment (SIGNOFF_VDD and SIGNOFF_VMID) and refuses
to run when either differs from the header's `.param vdd` or `.param vmid` by more than 0.1 mV, the
step to which VMID is written. `signoff run signoff/axtern.toml --only spec` gave the same six figures
after that check was added.

## Results

Produced by `python -m axtern.levels sweep` (108 ngspice runs, 308 s with three at a time) and printed
by `python -m axtern.levels table`.

<!-- Generated by `python -m axtern.levels table` from tech/levels.toml; do not edit. -->

### tt: tt, 1.80 V, VMID = 0.8199 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5848 | 0.5688 | 0.5646 |
| NTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| NTI | output at VMID - 10% (V) | 0.015 | 0.018 | 0.019 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.001 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 3.0e-04 | 7.9e-03 | 0.0155 |
| NTI | I(VPWR) at VMID - 10% (nA) | 280 | 486 | 540 |
| NTI | I(VPWR) at VMID (nA) | 28.3 | 103 | 129 |
| NTI | I(VPWR) at VMID + 10% (nA) | 0.808 | 6.98 | 10.7 |
| NTI | I(VPWR) at VDD (nA) | 1.2e-03 | 1.2e-03 | 1.2e-03 |
| PTI | Vsw (V) | 1.0549 | 1.1707 | 1.1991 |
| PTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID - 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID (V) | 1.798 | 1.799 | 1.799 |
| PTI | output at VMID + 10% (V) | 1.713 | 1.792 | 1.794 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 2.4e-05 | 2.5e-04 | 4.6e-04 |
| PTI | I(VPWR) at VMID - 10% (nA) | 32.7 | 46.6 | 50 |
| PTI | I(VPWR) at VMID (nA) | 198 | 210 | 212 |
| PTI | I(VPWR) at VMID + 10% (nA) | 523 | 497 | 491 |
| PTI | I(VPWR) at VDD (nA) | 9.8e-04 | 3.7e-03 | 9.7e-03 |

| margin (mV) | tt |
|---|---|
| nti_margin_mv | 55.1 |
| pti_margin_mv | 55.0 |
| nti_low_margin_mv | 384.6 |
| pti_high_margin_mv | 420.9 |
| 20 mV limit | meets |

### ss: ss, 1.60 V, VMID = 0.6948 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5369 | 0.5311 | 0.5287 |
| NTI | output at 0 (V) | 1.600 | 1.600 | 1.600 |
| NTI | output at VMID - 10% (V) | 0.996 | 0.508 | 0.348 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.001 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 1.3e-04 | 3.7e-03 | 7.4e-03 |
| NTI | I(VPWR) at VMID - 10% (nA) | 63.7 | 167 | 198 |
| NTI | I(VPWR) at VMID (nA) | 3.68 | 23 | 32.3 |
| NTI | I(VPWR) at VMID + 10% (nA) | 0.103 | 1.39 | 2.29 |
| NTI | I(VPWR) at VDD (nA) | 3.7e-04 | 3.7e-04 | 3.7e-04 |
| PTI | Vsw (V) | 0.8527 | 0.9532 | 0.9786 |
| PTI | output at 0 (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID - 10% (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID (V) | 1.599 | 1.599 | 1.599 |
| PTI | output at VMID + 10% (V) | 0.739 | 1.587 | 1.591 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 2.0e-05 | 1.6e-04 | 3.0e-04 |
| PTI | I(VPWR) at VMID - 10% (nA) | 3.06 | 7.03 | 8.27 |
| PTI | I(VPWR) at VMID (nA) | 44.2 | 58.5 | 61.8 |
| PTI | I(VPWR) at VMID + 10% (nA) | 188 | 200 | 202 |
| PTI | I(VPWR) at VDD (nA) | 2.2e-04 | 5.3e-04 | 1.3e-03 |

| margin (mV) | ss |
|---|---|
| nti_margin_mv | -2.1 |
| pti_margin_mv | -2.1 |
| nti_low_margin_mv | 368.7 |
| pti_high_margin_mv | 461.4 |
| 20 mV limit | misses |

### ff: ff, 1.95 V, VMID = 0.9055 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5977 | 0.5780 | 0.5734 |
| NTI | output at 0 (V) | 1.950 | 1.950 | 1.950 |
| NTI | output at VMID - 10% (V) | 0.009 | 0.013 | 0.014 |
| NTI | output at VMID (V) | 0.001 | 0.002 | 0.002 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 7.5e-04 | 0.0178 | 0.0337 |
| NTI | I(VPWR) at VMID - 10% (nA) | 678 | 975 | 1049 |
| NTI | I(VPWR) at VMID (nA) | 110 | 272 | 320 |
| NTI | I(VPWR) at VMID + 10% (nA) | 4.3 | 25.9 | 36.8 |
| NTI | I(VPWR) at VDD (nA) | 2.3e-03 | 2.3e-03 | 2.3e-03 |
| PTI | Vsw (V) | 1.2133 | 1.3277 | 1.3562 |
| PTI | output at 0 (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID - 10% (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID (V) | 1.948 | 1.948 | 1.948 |
| PTI | output at VMID + 10% (V) | 1.922 | 1.940 | 1.941 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 3.2e-05 | 4.0e-04 | 7.3e-04 |
| PTI | I(VPWR) at VMID - 10% (nA) | 109 | 127 | 131 |
| PTI | I(VPWR) at VMID (nA) | 420 | 411 | 408 |
| PTI | I(VPWR) at VMID + 10% (nA) | 928 | 840 | 822 |
| PTI | I(VPWR) at VDD (nA) | 2.6e-03 | 0.0245 | 0.0683 |

| margin (mV) | ff |
|---|---|
| nti_margin_mv | 112.8 |
| pti_margin_mv | 112.8 |
| nti_low_margin_mv | 378.4 |
| pti_high_margin_mv | 398.8 |
| 20 mV limit | meets |

## Not covered

- The sf and fs processes, temperatures below 25 C and VDD other than the three above were not swept.
- Mismatch was not simulated, so the margins are for nominal devices only.
- Layout parasitics were checked for the NTI switching point only (see "After extraction"). No
  transient and no cascade of literals were run here.
- The PTI is the ratioed planning PTI, which does not fit the row. Every VMID in this note is
  provisional until the compact PTI is swept.
