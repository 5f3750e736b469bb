# Logic levels

axtern carries level 0 on VGND, level 2 on VPWR (VDD) and level 1 on VMID, a third supply that
enters each cell on the met2 strap. VDD is the kit's supply at each corner. VMID is set per corner
from our own DC sweeps of the two literal generators, so that a level-1 signal that has strayed by
the full 10% of VDD that the swing rule allows is still read as level 1 by the next NTI and PTI.

| corner | process | VDD (V) | sign-off temperature | VMID (V) | 20 mV margin rule |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 25 C (the kit's tt_025C_1v80) | 0.8292 | met |
| ss | ss | 1.60 | 100 C (the kit's ss_100C_1v60) | 0.6985 | missed, see below |
| ff | ff | 1.95 | recorded only (the kit's ff_100C_1v95) | 0.9214 | met |

The figures live in tech/levels.toml, which `python -m axtern.levels sweep` writes and which is never
edited by hand. `python -m axtern.levels corners --out FILE` writes the sign-off [[corner]] tables
from it with `params = {vmid = ...}`, and `python -m axtern.levels table` prints the tables of this
note.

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
the device sizes), and uses `.option gmin=1e-15` so that off-currents are not floored by gmin. One
run holds:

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

The figures are for the schematic devices alone, with no layout parasitics, and they are DC only.

## Candidates

The NTI is a skewed inverter whose hvt pull-up is much weaker than its nfet, so it switches near the
nfet threshold. The PTI is the ratioed one of the planning sweep, a wide hvt pull-up over a long weak
nfet stack, so it switches near VDD less the hvt threshold. pti_c, with twice the pull-down length,
was swept for comparison and cannot be chosen.

| candidate | sizes (W/L um) | Vsw tt (V) | Vsw ss (V) | Vsw ff (V) | worst margin (mV) | I(VPWR) at VDD/2, tt 25 C (nA) | pull-up drive, ss 25 C (uA) | pull-down drive, ss 25 C (uA) |
|---|---|---|---|---|---|---|---|---|
| nti_a | P 0.42/1 ; N 0.42/0.35 | 0.637 to 0.637 | 0.574 to 0.582 | 0.660 to 0.665 | -24.6 | 12.7 | 4.39 | 71.3 |
| nti_b | P 0.42/1 ; N 1/0.35 | 0.619 to 0.626 | 0.556 to 0.559 | 0.648 to 0.661 | -13.4 | 12.7 | 4.39 | 178 |
| nti_c | P 0.42/1 ; N 0.42/0.15 | 0.648 to 0.656 | 0.615 to 0.616 | 0.648 to 0.665 | -41.8 | 12.7 | 4.39 | 95.7 |
| nti_d | P 0.42/1 ; N 0.65/0.35 | 0.627 to 0.630 | 0.562 to 0.568 | 0.655 to 0.664 | -17.5 | 12.7 | 4.39 | 114 |
| nti_e | P 0.42/1 ; N 1/0.18 | 0.607 to 0.625 | 0.558 to 0.567 | 0.626 to 0.649 | -17.0 | 12.7 | 4.39 | 252 |
| nti_f | P 0.42/1.5 ; N 1/0.35 | 0.600 to 0.613 | 0.550 to 0.551 | 0.624 to 0.642 | -9.4 | 8.85 | 3.01 | 178 |
| nti_g | P 0.42/2 ; N 1/0.35 | 0.586 to 0.603 | 0.539 to 0.544 | 0.607 to 0.629 | -5.8 | 6.54 | 2.17 | 178 |
| pti_a | P 4/0.15 ; N 2 x 0.42/8 | 1.055 to 1.199 | 0.853 to 0.979 | 1.213 to 1.356 | -5.8 | 324 | 263 | 2.14 |
| pti_b | P 2/0.15 ; N 2 x 0.42/8 | 1.026 to 1.166 | 0.828 to 0.949 | 1.204 to 1.352 | -18.4 | 324 | 128 | 2.14 |
| pti_c | P 4/0.15 ; N 2 x 0.42/16 | 1.089 to 1.239 | 0.878 to 1.012 | 1.251 to 1.403 | 6.8 | 170 | 263 | 1.1 |

The worst margin is that of the pair over the three corners, each NTI paired with pti_a and each PTI
with nti_g. The pull-up drive of an NTI and the pull-down drive of a PTI are their slow edges.

## NTI choice

The library's NTI is **nti_g: pfet_01v8_hvt W/L 0.42/2 over nfet_01v8 W/L 1/0.35**, both single
devices. The choice rule takes the pair with the largest worst margin over the three corners among
NTIs that fit a small cell (every device at most 1 um wide and 2 um long), and a pair within 0.5 mV
of the best goes to the smaller gate area.

- A weaker pull-up moves the NTI switching point down at every corner. Lengthening the hvt pull-up
  from 1 to 2 um over the same nfet (nti_b to nti_g) lowers Vsw by 12 to 41 mV and raises the tt
  margin from 34.5 mV to 45.7 mV.
- It also halves the NTI's static current with its input near VMID (12.7 to 6.54 nA at VDD/2, tt,
  25 C), and that current is the library's main leakage term.
- The price is pull-up drive, 2.17 uA at ss 25 C against 4.39 uA for a 1 um pull-up. The PTI's
  pull-down gives 2.14 uA there, so nti_g is not the slower literal, and we go no longer than 2 um.
- A wider or shorter nfet helps less. The 0.42/0.15 nfet (nti_c) switches highest of all, higher
  than the same width at 0.35 um (nti_a), so the shortest channel is the weakest near threshold.

The planning size (nti_b, 0.42/1 over 1/0.35) remains legal but has 11.2 mV less margin at tt and
7.6 mV less at ss.

## The slow corner misses the rule

At ss, 1.60 V, no candidate pair holds the 20 mV margins over 25 to 100 C, so `python -m
axtern.levels sweep` wrote tech/levels.toml with `meets_limit = false` in the ss corner and then
exited with an error. The ss VMID of 0.6985 V is the midpoint, which leaves -5.8 mV on both sides.

- The PTI sets the limit. Its switching point falls from 0.9786 V at 100 C to 0.8527 V at 25 C,
  because the hvt pull-up's threshold rises in the cold. The NTI's barely moves (0.539 to 0.544 V).
- The window between the worst switching points is 308 mV, and 360 mV is needed.
- Doubling the PTI's pull-down length (pti_c) gains 25 mV at ss 25 C and still leaves only 6.8 mV,
  while the ratioed PTI is already too long for the row at half that length.
- Over 85 and 100 C alone the window would give 46.2 mV, so the failure is in the cold part of the
  ss corner, which the sign-off ss corner (100 C) does not simulate.

The failure shows in the output levels. With the input 10% of VDD below VMID the NTI gives 1.407,
1.027 and 0.847 V at 25, 85 and 100 C, all above VDD/2, and with the input 10% above VMID the PTI
gives 0.629 V at 25 C. The midpoint shares the shortfall between the two literals, so at the
sign-off point (ss, 100 C) the NTI is left with -0.5 mV and the PTI with 120.1 mV, and the
specification's nti_margin_mv row would fail there with this VMID.

The compact PTI of study S2 must therefore switch at or above 0.9043 V at ss, 1.60 V, 25 C (nti_g's
worst 0.5443 V plus 2 x 180 mV), and at or below 1.42 V at every ss temperature. VMID will be
re-fixed by rerunning the sweep when the compact PTI lands, and this note and tech/levels.toml will
be regenerated with it.

## Output levels near VMID

A margin of 20 mV past the switching point puts the output on the correct side of VDD/2, not within
10% of its rail. At tt 25 C the PTI gives 1.625 V with its input at VMID + 10%, 175 mV under VDD,
because the ratioed PTI has little gain near its switching point. The NTI's outputs at VMID - 10% stay
within 21 mV of ground at tt and ff. The cascade bench of the design review (literal inputs at
VMID +- 10% of VDD) will judge whether the next stage restores such levels.

## Static current

With an input at or near VMID both devices of a literal conduct. At tt 25 C the NTI draws 24.2 nA
and the PTI 211 nA with the input at VMID, and they peak at the input 10% below VMID for the NTI
(257 nA) and 10% above for the PTI (544 nA). At 0 and VDD every literal draws under 0.1 nA at every
corner. The highest static current of the chosen pair is the PTI's 978 nA at ff 25 C with its input at
VMID + 10%.

## Results

Produced by `python -m axtern.levels sweep` (108 ngspice runs, 272 s with three at a time) and printed
by `python -m axtern.levels table`.

### tt: tt, 1.80 V, VMID = 0.8292 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.6034 | 0.5897 | 0.5861 |
| NTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| NTI | output at VMID - 10% (V) | 0.016 | 0.020 | 0.021 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.001 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 1.0e-04 | 3.0e-03 | 6.1e-03 |
| NTI | I(VPWR) at VMID - 10% (nA) | 257 | 458 | 510 |
| NTI | I(VPWR) at VMID (nA) | 24.2 | 92 | 117 |
| NTI | I(VPWR) at VMID + 10% (nA) | 0.656 | 5.92 | 9.15 |
| NTI | I(VPWR) at VDD (nA) | 1.2e-03 | 1.2e-03 | 1.2e-03 |
| PTI | Vsw (V) | 1.0549 | 1.1707 | 1.1991 |
| PTI | output at 0 (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID - 10% (V) | 1.800 | 1.800 | 1.800 |
| PTI | output at VMID (V) | 1.798 | 1.799 | 1.799 |
| PTI | output at VMID + 10% (V) | 1.625 | 1.790 | 1.793 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 2.4e-05 | 2.5e-04 | 4.6e-04 |
| PTI | I(VPWR) at VMID - 10% (nA) | 37.2 | 51.7 | 55.2 |
| PTI | I(VPWR) at VMID (nA) | 211 | 222 | 224 |
| PTI | I(VPWR) at VMID + 10% (nA) | 544 | 515 | 508 |
| PTI | I(VPWR) at VDD (nA) | 9.8e-04 | 3.7e-03 | 9.7e-03 |

| margin (mV) | tt |
|---|---|
| nti_margin_mv | 45.8 |
| pti_margin_mv | 45.7 |
| nti_low_margin_mv | 406.1 |
| pti_high_margin_mv | 420.9 |
| 20 mV limit | meets |

### ss: ss, 1.60 V, VMID = 0.6985 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.5443 | 0.5408 | 0.5390 |
| NTI | output at 0 (V) | 1.600 | 1.600 | 1.600 |
| NTI | output at VMID - 10% (V) | 1.407 | 1.027 | 0.847 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.001 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 5.8e-05 | 1.7e-03 | 3.5e-03 |
| NTI | I(VPWR) at VMID - 10% (nA) | 59.1 | 160 | 190 |
| NTI | I(VPWR) at VMID (nA) | 3.41 | 21.7 | 30.6 |
| NTI | I(VPWR) at VMID + 10% (nA) | 0.0941 | 1.29 | 2.15 |
| NTI | I(VPWR) at VDD (nA) | 3.7e-04 | 3.7e-04 | 3.7e-04 |
| PTI | Vsw (V) | 0.8527 | 0.9532 | 0.9786 |
| PTI | output at 0 (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID - 10% (V) | 1.600 | 1.600 | 1.600 |
| PTI | output at VMID (V) | 1.598 | 1.599 | 1.599 |
| PTI | output at VMID + 10% (V) | 0.629 | 1.586 | 1.591 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 2.0e-05 | 1.6e-04 | 3.0e-04 |
| PTI | I(VPWR) at VMID - 10% (nA) | 3.31 | 7.47 | 8.75 |
| PTI | I(VPWR) at VMID (nA) | 46.3 | 60.7 | 64 |
| PTI | I(VPWR) at VMID + 10% (nA) | 193 | 205 | 207 |
| PTI | I(VPWR) at VDD (nA) | 2.2e-04 | 5.3e-04 | 1.3e-03 |

| margin (mV) | ss |
|---|---|
| nti_margin_mv | -5.8 |
| pti_margin_mv | -5.8 |
| nti_low_margin_mv | 379.0 |
| pti_high_margin_mv | 461.4 |
| 20 mV limit | misses |

### ff: ff, 1.95 V, VMID = 0.9214 V

| literal | figure | 25 C | 85 C | 100 C |
|---|---|---|---|---|
| NTI | Vsw (V) | 0.6295 | 0.6116 | 0.6074 |
| NTI | output at 0 (V) | 1.950 | 1.950 | 1.950 |
| NTI | output at VMID - 10% (V) | 0.010 | 0.013 | 0.014 |
| NTI | output at VMID (V) | 0.000 | 0.001 | 0.002 |
| NTI | output at VMID + 10% (V) | 0.000 | 0.000 | 0.000 |
| NTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| NTI | I(VPWR) at 0 (nA) | 1.9e-04 | 5.3e-03 | 0.0105 |
| NTI | I(VPWR) at VMID - 10% (nA) | 609 | 900 | 973 |
| NTI | I(VPWR) at VMID (nA) | 89.5 | 236 | 281 |
| NTI | I(VPWR) at VMID + 10% (nA) | 3.14 | 20.1 | 29.1 |
| NTI | I(VPWR) at VDD (nA) | 2.3e-03 | 2.3e-03 | 2.3e-03 |
| PTI | Vsw (V) | 1.2133 | 1.3277 | 1.3562 |
| PTI | output at 0 (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID - 10% (V) | 1.950 | 1.950 | 1.950 |
| PTI | output at VMID (V) | 1.947 | 1.948 | 1.948 |
| PTI | output at VMID + 10% (V) | 1.912 | 1.938 | 1.940 |
| PTI | output at VDD (V) | 0.000 | 0.000 | 0.000 |
| PTI | I(VPWR) at 0 (nA) | 3.2e-05 | 4.0e-04 | 7.3e-04 |
| PTI | I(VPWR) at VMID - 10% (nA) | 126 | 144 | 148 |
| PTI | I(VPWR) at VMID (nA) | 454 | 440 | 437 |
| PTI | I(VPWR) at VMID + 10% (nA) | 978 | 881 | 861 |
| PTI | I(VPWR) at VDD (nA) | 2.6e-03 | 0.0245 | 0.0683 |

| margin (mV) | ff |
|---|---|
| nti_margin_mv | 96.9 |
| pti_margin_mv | 96.9 |
| nti_low_margin_mv | 412.4 |
| pti_high_margin_mv | 398.8 |
| 20 mV limit | meets |

## Not covered

- The sf and fs processes, temperatures below 25 C and VDD other than the three above were not swept.
- Mismatch was not simulated, so the margins are for nominal devices only.
- No layout parasitics, no transient and no cascade of literals were run here.
- The PTI is the ratioed planning PTI, which does not fit the row. Every VMID in this note is
  provisional until the compact PTI is swept.
