# Parking (study S4)

While SLEEP is high, every raw input pair of axt8 (K/KN and each lane's X/XN) reaches the lane only
through an axt_park_1, which then passes the park level PARK/PARKN instead (doc/park.md). No literal
sees a raw input in sleep, so the sleep current depends on the park level, and on the raw inputs only
through the off pass pairs of the park cells. We measure it at every park level to choose the level that the integrator
ties PARK/PARKN to.

## Method

`python -m axtern.leak build/axt8 --park P --temp T --corner C` reads the tiler's axt8.spice and
solves DC operating points of the macro over X and K at 0, 1 and 2, asleep (SLEEP at 2) and awake
(SLEEP at 0), at one park level. Every lane takes the same X. The lanes are alike and share only K, so
the worst of eight lanes is the worst of one, and eight equal lanes give the macro's worst.

- Every input sits on an ideal source at its level, and the current of that source counts with the
  supply of its level (VGND, VMID or VPWR), as the truth bench counts it.
- The current drawn from each supply is reported with its sign. VGND returns the current, so its
  figure is negative, and the three add up to zero within 0.01 nA or the run fails.
- Sleep power is the sum over the supplies of voltage times the magnitude of the current.
- The command refuses a macro whose PARK or PARKN is not a port, a park cell whose P or PN is on
  another net, and a PARK or PARKN source that carries more than 100 nA at any point. Leakage through
  the park pairs is picoamps, so a larger current means that the park level is tied inside.

The sign-off bench (`leak` in signoff/axtern.toml) runs the same command with `--signoff`, which steps
all three park levels in one ngspice process per corner and prints `default_minus_lowest_nw`, the
default level's worst sleep power less the lowest level's. The locked row sleep_default_lowest holds it
at 0 or less at 85 C.

## Netlist

The figures below come from axt8.spice as `make cells` writes it (`python -m axtern.tile --lanes 8
--spares 2 --out build/axt8`), over these leaf netlists:

| leaf | count | netlist |
|---|---|---|
| axt_park_1 | 9 | build/extracted, written by `signoff extract` |
| axt_mul3_1 | 8 | build/cells/axt_mul3_1.spice, the xschem netlist of the schematic (`scripts/netlist.sh axt_mul3_1 build/cells`), because the cell had no layout when these runs were made |
| axt_spare_1 | 2 | build/extracted |
| axt_decapm_4 | 4 | build/extracted |
| axt_ant_1 | 2 | build/extracted |

Taps and fill have no devices. axt8 is not drawn, so there is no wiring, which carries no DC current
in any case. The spares tie their own inputs, so their 0.088 nA (tt) is the same at every park level.

## Results

Each figure is the worst sleep point over X and K, from the runs named above at 85 C. The awake column
is the same X and K with SLEEP low, and the last column is the worst awake point over X and K.

| corner | park | worst X, K | VPWR (nA) | VMID (nA) | VGND (nA) | sleep (nW) | awake, same inputs (nW) | awake, worst (nW) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2, 2 | 0.6871 | 0.00067 | -0.6875 | 1.237 | 1.244 | 12906 |
| tt | 1 | 0, 0 | 7170 | 0.0138 | -7170 | 12906 | 1.058 | 12906 |
| tt | 2 | 0, 0 | 0.6840 | 0.0154 | -0.6991 | 1.244 | 1.237 | 12906 |
| ss | 0 | 2, 2 | 0.2384 | 0.00084 | -0.2389 | 0.3821 | 0.3858 | 980.5 |
| ss | 1 | 2, 0 | 612.8 | 0.0131 | -612.8 | 980.5 | 0.3786 | 980.5 |
| ss | 2 | 0, 0 | 0.2346 | 0.0142 | -0.2484 | 0.3857 | 0.3821 | 980.5 |

At park level 1 all nine X, K points are within 0.1 nA of each other, and the table gives the first.

At park level 1 every mul3 literal sits at VMID, so sleep costs as much as the worst awake point (X and
K both at 1). Park levels 0 and 2 put every literal at a rail and leave only leakage. Level 0 is the
lowest at both corners, by 6.2 pW (0.5%) at tt and by 3.6 pW (0.9%) at ss, so it is the default
(DEFAULT_PARK in axtern/lane.py). The macro's netlists note it, and block/lane.v ties PARK to level 0
and PARKN to level 2 with an axt_conb_1.

Note that levels 0 and 2 differ by under 1%. At level 2 every lane output sits at level 1 (2 x 2 mod 3),
which mul3 passes from VMID, and VMID carries about 15 pA more than at level 0. The lead is within
what a model or mismatch change could reverse, which is why the locked row holds it at every corner.

The bench itself was run once with `signoff sim` at tt and ss, 85 C, from a copy of the configuration
whose command adds `--leaf axt_mul3_1=build/cells/axt_mul3_1.spice`. It gave the figures above to the
fourth digit, and `default_minus_lowest_nw = 0` at both corners.

With axt_mul3_1 drawn and in the library, `signoff sim signoff/axtern.toml leak` ran the bench on the
extracted cell at 85 C and met the row sleep_default_lowest at tt and ss (`default_minus_lowest_nw =
0`). The cell has since left the library (doc/sizing.md), so sign-off builds no extraction of it and
the row stays in signoff/pending:

| corner | sleep, park 0 (nW) | sleep, park 1 (nW) | sleep, park 2 (nW) |
|---|---|---|---|
| tt | 1.016 | 7008 | 1.021 |
| ss | 0.3867 | 594.9 | 0.3959 |

Level 0 stays the lowest, by 5 pW at tt and 9 pW at ss. The level-1 figures are about half of those
above from the schematic netlist. We have not looked into that difference.

## Hand check

`benches/parking/by_cell.py` simulates each leaf cell alone at the pin levels it has in the sleeping
macro, with its own supplies, and sums the currents over the parked cells (9 park cells, 8 mul3 on the
parked pair, 2 spares, 4 decaps and the two diodes on SLEEP and SLEEPN). At tt, 85 C, park level 0,
X = K = 2:

| part | count | VPWR (nA) | VMID (nA) | VGND (nA) |
|---|---|---|---|---|
| park cell of K | 1 | 0.01638 | 0 | -0.01638 |
| park cell of X | 8 | 0.01638 | 0 | -0.01638 |
| mul3 on parked inputs | 8 | 0.05628 | 0.00008 | -0.05636 |
| spare | 2 | 0.04398 | 0 | -0.04398 |
| decap | 4 | 0 | 0 | 0 |
| diode on SLEEP | 1 | 0.00123 | 0 | -0.00123 |
| diode on SLEEPN | 1 | 0 | 0 | 0 |
| sum | | 0.6869 | 0.00067 | -0.6875 |

The sum is 1.2369 nW against the macro's 1.2373 nW. The same check at tt park level 1 (X = K = 0) gives
7170 nA from VPWR, against the macro's 7170 nA. At ss park level 2 (X = K = 0) it gives 0.3852 nW against
0.3857 nW.

## Not done

- The results table above comes from the schematic netlist of mul3, not from a sign-off run; only the
  second table is from the extracted cell.
- axt8 is not drawn, so no figure here is from an extracted macro.
