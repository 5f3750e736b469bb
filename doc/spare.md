# Spare gates

axt_spare_1 holds one literal pair (axt_nti_1 and axt_pti_1) and one dual-rail AND (axt_and2n_1),
with every input tied through one of two axt_conb_1 inside the cell. The parts are placed as instances,
so the spare follows their drawing, and two axt_tap_1 instances tie the wells on either side of the
AND. The cell is 58 sites wide (26.68 um), past the 29-site limit of a tapless cell. Its taps sit
13.80 um apart, and no point of the cell is more than 10.58 um from one. Because the taps join VPB to
VPWR and VNB to VGND, the cell has no VPB or VNB pin.

| part | instance | x (um) | sites |
|---|---|---|---|
| axt_conb_1 | xlow | 0 | 4 |
| axt_nti_1 | xnti | 1.84 | 7 |
| axt_pti_1 | xpti | 5.06 | 12 |
| axt_tap_1 | xtap0 | 10.58 | 1 |
| axt_and2n_1 | xand | 11.04 | 29 |
| axt_tap_1 | xtap1 | 24.38 | 1 |
| axt_conb_1 | xhigh | 24.84 | 4 |

## Tied levels

Every tied input sits at level 0 or 2, because a literal with its input at VMID draws static current.

| input | tie | level |
|---|---|---|
| NTI A, PTI A | LO of xlow | 0 |
| AND A, B | LO of xlow | 0 |
| AND AN, BN | HI of xhigh | 2 |

The outputs then rest at NY = 2, PY = 2, Y = 0 and YN = 2, which the evaluator derives from the parts'
networks and the truth bench truth_spare checks. `python -m axtern.truth axt_spare_1 --corner ss`
gave every output within 6.3e-5 % of its rail and at most 90 pA of static supply current.

## Pins

| pin | direction | part | li1 shape (um) |
|---|---|---|---|
| NY | output | NTI Y | x 4.315 to 4.485, y 1.450 to 2.325 |
| PY | output | PTI Y | x 10.205 to 10.375, y 0.395 to 2.375 |
| Y | output | AND Y | x 12.895 to 13.065, y 0.395 to 2.320 |
| YN | output | AND YN | x 18.965 to 19.135, y 0.395 to 2.320 |
| VGND, VPWR | | rails | met1, as every row cell |
| VMID | | strap | met2, as every row cell |

## ECO access

Each tie runs on its own met2 line above the VMID strap, where no part has met2, and the lines never
overlap in x. LO runs from y = 2.085 to 2.225 um between x = 1.42 and 14.28 um. HI runs from
y = 2.13 to 2.27 um between x = 17.905 and 25.26 um. Both stay clear of y = 2.535 um and above, where
the met2 of a block's rail vias reaches. Each input lands on its line through one via1:

| input | via1 centre (um) | line |
|---|---|---|
| NTI A | 2.350, 2.155 | LO |
| PTI A | 6.705, 2.155 | LO |
| AND A | 13.040, 2.155 | LO |
| AND B | 14.120, 2.155 | LO |
| AND BN | 18.065, 2.200 | HI |
| AND AN | 19.610, 2.200 | HI |

A metal ECO frees a gate by removing its via1 (or cutting the met2 beside it) and brings the new net
in on met2 or met3 to the same met1 landing. A dual-rail input must be freed with its partner (A with
AN, B with BN), so that the pair never sees two tie levels from one side. The via positions follow
the current axt_and2n_1 pins. A redraw of the AND that moves A, B, AN or BN must move these vias too,
and the spare's LVS fails while they land anywhere else.
