# Spare gates

axt_spare_1 holds one literal pair (axt_nti_1 and axt_pti_1) and one dual-rail AND (axt_and2n_1),
with every input tied through an axt_conb_1 inside the cell. The parts are placed as instances, so the
spare follows their drawing, and three axt_tap_1 instances tie the wells. The cell is 55 sites wide
(25.30 um), past the 29-site limit of a tapless cell, and its taps sit 11.04 and 13.80 um apart.
Because the taps join VPB to VPWR and VNB to VGND, the cell has no VPB or VNB pin.

| part | x (um) | sites |
|---|---|---|
| axt_tap_1 | 0 | 1 |
| axt_conb_1 | 0.46 | 4 |
| axt_nti_1 | 2.30 | 7 |
| axt_pti_1 | 5.52 | 12 |
| axt_tap_1 | 11.04 | 1 |
| axt_and2n_1 | 11.50 | 29 |
| axt_tap_1 | 24.84 | 1 |

## Tied levels

Every tied input sits at level 0 or 2, because a literal with its input at VMID draws static current.

| input | tie | level |
|---|---|---|
| NTI A, PTI A | LO | 0 |
| AND A, B | LO | 0 |
| AND AN, BN | HI | 2 |

The outputs then rest at NY = 2, PY = 2, Y = 0 and YN = 2, which the evaluator derives from the parts'
networks and the truth bench truth_spare checks. `python -m axtern.truth axt_spare_1 --corner ss`
gave every output within 6.3e-5 % of its rail and at most 95 pA of static supply current.

## Pins

| pin | direction | part | li1 shape (um) |
|---|---|---|---|
| NY | output | NTI Y | x 4.775 to 4.945, y 1.450 to 2.325 |
| PY | output | PTI Y | x 10.665 to 10.835, y 0.395 to 2.375 |
| Y | output | AND Y | x 13.355 to 13.525, y 0.395 to 2.320 |
| YN | output | AND YN | x 19.425 to 19.595, y 0.395 to 2.320 |
| VGND, VPWR | | rails | met1, as every row cell |
| VMID | | strap | met2, as every row cell |

## ECO access

The ties run on two met2 lines above the VMID strap, where no part has met2. LO runs from
y = 2.085 to 2.225 um between x = 1.88 and 14.74 um. HI runs from y = 2.425 to 2.565 um between
x = 0.56 and 15.09 um, then drops to y = 2.13 to 2.27 um up to x = 20.23 um. Each input lands on its
line through one via1:

| input | via1 centre (um) | line |
|---|---|---|
| NTI A | 2.810, 2.155 | LO |
| PTI A | 7.165, 2.155 | LO |
| AND A | 13.500, 2.155 | LO |
| AND B | 14.580, 2.155 | LO |
| AND BN | 18.525, 2.200 | HI |
| AND AN | 20.070, 2.200 | HI |

A metal ECO frees a gate by removing its via1 (or cutting the met2 beside it) and brings the new net
in on met2 or met3 to the same met1 landing. A dual-rail input must be freed with its partner (A with
AN, B with BN), so that the pair never sees two tie levels from one side. The via positions follow
the current axt_and2n_1 pins. A redraw of the AND that moves A, B, AN or BN must move these vias too,
and the spare's LVS fails while they land anywhere else.
