## AND/NAND (study S3)

axt_and2n_1 gives Y = min(A, B) and YN = 2 - min(A, B) from the dual-rail pairs A/AN and B/BN. It
follows eq. 14 and Fig. 3(c) of "A General Method in the Synthesis of Ternary Double Pass Transistor
Circuits" (section 4), with its complement for YN, and every literal inside the cell is an NTI:

- na = NTI(A) and nbn = NTI(BN), each an hvt pull-up over a two-finger nfet as in axt_nti_1.
- pa = NOT na, which equals PTI(AN), and pb = NOT nbn, which equals PTI(B).
- Y is pulled to VGND by an nfet on na. A reaches Y through a pfet on pb with an nfet partner on
  nbn. B reaches Y through two nfets in series on pb and pa, with two pfet partners on nbn and na.
- YN is pulled to VPWR by a pfet on pa. AN reaches YN through an nfet on nbn with a pfet partner on
  pb. BN reaches YN through two pfets in series on na and nbn, with two nfet partners on pa and pb.

Every partner is gated from a binary literal, never from a ternary rail (review finding R8). The cell
is 29 sites (13.34 x 2.72 um) with no taps of its own, and it has 22 devices or 24 transistors.

### Bench

The deck benches/and2n/vectors.sp (written by `python benches/and2n/sizing.py deck`) drives all nine
vectors. Each vector is entered three times, from the vectors (0, 0), (1, 1) and (2, 2), so every
output reaches its level from both neighbouring levels. A preset is held for 15 ns and the vector for
30 ns, and inputs switch in 80 ps. Each output drives one NTI input, the source of a transmission pair
that is on (nfet 1.5/0.15, hvt pfet 2/0.15, into 1 fF) and 5 fF.

`build/venv/bin/python benches/and2n/sizing.py ATTEMPT` runs the deck at the points below, two ngspice
processes at a time, and prints the results that the tables here quote. With `--netlist FILE` it runs
a netlist in place of a study attempt.

| point | process | VDD (V) | temperature | VMID (V) |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 C | 0.805 |
| ss25, ss100 | ss | 1.60 | 25 C, 100 C | 0.737 |
| ss25_low, ss100_low | ss | 1.60 | 25 C, 100 C | 0.695 |
| ss25_high, ss100_high | ss | 1.60 | 25 C, 100 C | 0.797 |

An output is judged at the end of its 30 ns hold, against 0, VMID or VDD. The swing rule asks for
every settled output within 10% of VDD. A 2 -> 1 edge (Y or YN pulled from VDD down to VMID) is timed
from the midpoint of the input step to the moment the output last enters VMID +- 10% of VDD. An edge
that never enters that band misses the rule. The bench also averages the VMID current over the last
nanosecond of each hold, and every attempt below drew less than 1 nA from VMID there.

### Attempts toward 16

The locked row and2n_transistors holds the count at 16, the figure of the synthesis paper's Table 3
(review finding R9). We tried each smaller network below with the literals unchanged. The swing column
for ss is the worst of the six ss points, and the edge column is the slowest 2 -> 1 edge at ss 25 C
with VMID at 0.737 V.

| attempt | pass devices | transistors | worst swing tt | worst swing ss | slowest 2 -> 1 at ss 25 C | swing rule |
|---|---|---|---|---|---|---|
| paper | single devices as in Fig. 3(c), nfet 0.6, pfet 0.9 | 18 | 44.70% | 50.67% | 2 of 6 never settle | missed |
| paper_wide | single devices, nfet 1.5, pfet 2 | 18 | 45.49% | 51.37% | 28.22 ns | missed |
| no_partners_b | pairs only on the A and AN paths, nfet 1.5, pfet 2 | 20 | 44.69% | 50.55% | 29.01 ns | missed |
| narrow_no_y_b_p | pfet partners of the B path to Y dropped, nfet 0.6, pfet 0.9 | 22 | 0.00% | 39.82% | 29.52 ns | missed |
| no_y_b_p | pfet partners of the B path to Y dropped, nfet 1.5, pfet 2 | 22 | 0.00% | 9.59% | 10.57 ns | met, with 0.41% to spare |
| full | every path that carries VMID a transmission pair, nfet 1.5, pfet 2 | 24 | 0.00% | 0.02% | 6.41 ns | met |
| narrow | every path that carries VMID a transmission pair, nfet 0.6, pfet 0.9 | 24 | 0.00% | 2.77% | 9.82 ns | met |

The count includes the two NTI pull-downs at two fingers each, so the paper's own network comes to 18
here. It fails as the planning sweep found. An hvt pfet cannot pass VMID up to YN, because its
gate-source voltage is then only VMID, which is below its threshold. That leaves YN 0.7 to 0.8 V short
for (2, 1) entered from (2, 2). Dropping the pfet partners of the B path to Y leaves two series nfets
to pull Y from VDD down to VMID. At ss 25 C with VMID at 0.797 V this took 29.5 ns with wide devices,
and narrow ones never settled. We did not accept no_y_b_p, because its margin of 0.41% rests on the
30 ns hold. The full network at 24 transistors is the smallest that meets the rule with margin, so the
count row stays open. No attempt reached 16 without missing the swing rule.

### Chosen sizes

We chose the narrow sizes. Every device then fits the row as one finger (nfets up to 0.6 um, pfets
up to 0.9 um). The wide sizes would need two or three fingers a device, and we found no room for them
in 29 sites beside the two 2 um NTI pull-ups. The NTIs are kept as in tech/levels.toml.

| devices | role | model | W/L (um) |
|---|---|---|---|
| M1, M5 | NTI pull-ups of A and BN | pfet_01v8_hvt | 0.42/2 |
| M2, M6 | NTI pull-downs | nfet_01v8 | 2 x 0.5/0.35 |
| M3, M7 | pull-ups of pa and pb | pfet_01v8_hvt | 0.9/0.15 |
| M4, M8 | pull-downs of pa and pb | nfet_01v8 | 0.42/0.15 |
| M9 | Y to VGND on na | nfet_01v8 | 0.6/0.15 |
| M10, M11 | A to Y on pb (pfet) and nbn (nfet) | both | 0.9/0.15, 0.6/0.15 |
| M12, M13 | B to Y, nfets on pb and pa | nfet_01v8 | 0.6/0.15 |
| M14, M15 | B to Y, pfets on nbn and na | pfet_01v8_hvt | 0.9/0.15 |
| M16 | YN to VPWR on pa | pfet_01v8_hvt | 0.9/0.15 |
| M17, M18 | AN to YN on nbn (nfet) and pb (pfet) | both | 0.6/0.15, 0.9/0.15 |
| M19, M20 | BN to YN, pfets on na and nbn | pfet_01v8_hvt | 0.9/0.15 |
| M21, M22 | BN to YN, nfets on pa and pb | nfet_01v8 | 0.6/0.15 |

### 2 -> 1 edges at ss 25 C

The schematic was run with `sizing.py schematic --netlist build/cells/axt_and2n_1.spice`. The drawn
cell was run with `sizing.py extracted --netlist build/extracted/axt_and2n_1.spice`, on the netlist that
`signoff extract signoff/axtern.toml axt_and2n_1` writes. Times are in ns.

| output, from -> vector | schematic, VMID 0.737 | extracted, VMID 0.695 | extracted, VMID 0.737 | extracted, VMID 0.797 |
|---|---|---|---|---|
| YN, (0, 0) -> (1, 1) | 9.72 | 13.72 | 12.62 | 12.22 |
| YN, (0, 0) -> (1, 2) | 4.74 | 11.80 | 8.75 | 9.55 |
| YN, (0, 0) -> (2, 1) | 7.66 | 5.97 | 8.72 | 10.52 |
| Y, (2, 2) -> (1, 1) | 0.32 | 0.52 | 7.47 | 9.16 |
| Y, (2, 2) -> (1, 2) | 3.07 | 2.22 | 3.47 | 4.51 |
| Y, (2, 2) -> (2, 1) | 9.82 | 14.57 | 12.96 | 12.26 |

The two slowest edges are those where a literal input moves from 0 or 2 to VMID and its NTI must
switch with only VMID on the nfet gate. They are slower with the lower VMID, unlike the two series
pairs of review finding R13. The edge of YN for (2, 1), which the two series pairs carry, is slower
with the higher VMID, as R13 found. The slowest extracted edge at ss 25 C is 3.1 ns slower than the
schematic's (12.96 against 9.82 ns). At ss 100 C the slowest extracted edge is 8.19 ns, and at tt it
is 4.33 ns.

After extraction every settled output still meets the swing rule. The worst is YN for (1, 1) entered
from (0, 0) at ss 25 C with VMID at 0.797 V, 3.84% of VDD from its level after 30 ns, because that
edge still has a slow tail.

### Hold time

The same runs print the worst distance of any output from its level at shorter times after the input
step, in % of VDD. A truth bench must hold each vector for at least 15 ns to meet the swing rule at
ss 25 C, and 20 ns leaves 3.2% of VDD to spare. At tt every output is settled after 10 ns.

| point | VMID (V) | 10 ns | 15 ns | 20 ns | 30 ns |
|---|---|---|---|---|---|
| ss25_low | 0.695 | 27.50 | 9.09 | 0.75 | 0.01 |
| ss25 | 0.737 | 14.13 | 7.67 | 2.90 | 0.11 |
| ss25_high | 0.797 | 12.22 | 8.73 | 6.78 | 3.84 |
| ss100_low | 0.695 | 2.67 | 0.01 | 0.00 | 0.00 |
| ss100 | 0.737 | 6.67 | 0.08 | 0.00 | 0.00 |
| ss100_high | 0.797 | 5.90 | 0.65 | 0.15 | 0.01 |

These figures are for the extracted cell (`sizing.py extracted --netlist build/extracted/axt_and2n_1.spice`).

### Transistor count

`build/venv/bin/python -m axtern.count axt_and2n_1` reads build/cells/axt_and2n_1.spice, follows
calls into subcircuits of the same file, multiplies by m and prints `transistors = 24`. Sign-off runs
it as the bench count_and2n, which also counts the extracted netlist (`drawn_transistors = 24`). The
locked row and2n_transistors (at most 16) fails on it and stays on signoff/pending.
