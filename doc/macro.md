# The axt8 macro

axt8 scales eight trits by one shared trit, Y = K (x) X mod 3, with one axt_mul3_1 a lane. Every pair
is dual rail (XN = 2 - X). K enters each mul3 on its literal side (B/BN) and X on its pass side (A/AN),
so K carries gate load only (review finding R16). Each raw input pair passes an axt_park_1 before any
literal sees it: one parks K/KN and one more each lane parks X/XN (R3).

`python -m axtern.tile --lanes 8 --spares 2 --out build/axt8` writes the macro's structural Verilog
(axt8.v) and its SPICE netlist for LVS (axt8.spice). Both come from the same instance list as the
block's lane netlist (axtern/lane.py), so the macro, the block and the benches place the same cells.

| port | direction | carries |
|---|---|---|
| K, KN | input | scale factor, shared by every lane |
| X[7:0], XN[7:0] | input | one trit for each lane |
| PARK, PARKN | input | park level, tied by the integrator |
| SLEEP, SLEEPN | input | binary sleep pair, SLEEP high while the macro sleeps |
| Y[7:0], YN[7:0] | output | K (x) X mod 3 for each lane while awake |
| VPWR, VMID, VGND | supply | levels 2, 1 and 0; the wells are tied to VPWR and VGND inside |

## Operation

While SLEEP is low, each lane computes its product from the raw inputs. While SLEEP is high, every mul3
sees the park level on both inputs, so every lane output holds the product of the park level with
itself (0 for park level 0). SLEEP and SLEEPN must be complementary.

- PARK/PARKN should be tied to level 0 (PARK at 0, PARKN at 2). Level 0 draws the least sleep power of
  the three levels at tt and ss, 85 C, and level 1 draws as much as the worst awake state (doc/parking.md).
- The raw inputs reach mul3's pass inputs through the park cell, so they must be driven from
  restoring outputs. The macro truth bench drives every input through 10 kOhm.
- VMID must never be above VPWR. VPWR comes up first, and VMID is enabled from VPWR good.

## Macro truth

`python -m axtern.macro_truth build/axt8 --corner C` solves DC operating points of the awake macro with
PARK at its default. Each K is run three times with lane i at X = (i + shift) mod 3, so every lane sees
all nine K, X vectors and neighbouring lanes differ. Each Y and YN is held to the evaluator's mul3 and
to the 10% swing rule, and `vectors_wrong` counts the lane vectors that fail.

| corner | netlist | vectors_wrong | swing_err_pct |
|---|---|---|---|
| tt | tiler's axt8.spice, extracted park, spare, decap and diode cells, mul3 from its schematic | 0 of 72 | 4.7e-6 % |
| ss | the same | 0 of 72 | 1.3e-5 % |

The swing errors are tiny because a DC operating point has no load current and no time limit. Settling
and loading are left to each cell's own truth bench.

## Not done

- The Magic drawing of the lane tile, its stamping into axt8.mag and the LEF from Magic.
- axt8 as a sign-off [[cell]] with `row = false`, and the macro truth bench on its extraction.
- The area and ss sleep leakage of the macro beside a binary-coded sky130_fd_sc_hd lane.
