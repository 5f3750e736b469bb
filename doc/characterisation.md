# Characterisation

`make cells` characterises every cell on the netlist that sign-off simulates. `signoff extract
signoff/axtern.toml CELL` writes build/extracted/CELL.spice, and `python -m axtern.characterise CELL
--corner CORNER` runs one ngspice process on it per corner, with one thread and its own folder
(build/char/runs/CELL.CORNER). The models are the kit's combined library, through the same header as
the levels study, and VDD and VMID come from tech/levels.toml. Each process loops over every input step
and grid point inside `.control` and leaves build/char/CORNER/CELL.json. From these,
`python -m axtern.liberty lib` writes one library per corner:

| corner | library | VDD (V) | VMID (V) | temperature |
|---|---|---|---|---|
| tt | lib/axtern__tt_025C_1v80.lib | 1.80 | 0.8048 | 25 C |
| ss | lib/axtern__ss_100C_1v60.lib | 1.60 | 0.7369 | 100 C |

Make runs one characterisation per cell and corner, so `make -j` sets how many run at once. `make
commit-views` copies the libraries into lib/, the Verilog models into verilog/ and the leakage table
into doc/leakage.md. Sign-off's rebuilt check holds lib/ and verilog/ equal to a fresh build.

## Grid and conventions

We use the kit's `del_1_7_7` template for delay and slew and `power_outputs_1` for energy, with the
index of the `cell_rise` table of sky130_fd_sc_hd__inv_1 in the kit's tt_025C_1v80 library. The
characteriser reads it from the PDK at each run.

| index | values |
|---|---|
| input slew (ns) | 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 |
| load (pF) | 0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284 |

- An input step is a straight ramp between two levels whose 20 to 80% time is the index slew, as
  the kit's `ramp` driver waveform.
- Every level pair (0-1, 1-2, 0-2 and back) of each input is stepped over every level of the other
  inputs. A complement pin (AN, BN) always moves with its pair, to 2 minus its level. The evaluator
  (axtern/tdpl.py) gives the output levels before and after each step, and a step that moves no
  output is not run.
- Delay runs from the midpoint of the input step to the midpoint of the output step. Slew is the 20
  to 80% time of the output step. The output step runs from the settled value before the edge to the
  settled value at the end of the window.
- Each delay and slew table holds, per grid point and output edge, the worst value over the pairs
  that move the output that way. Delay and slew are picked apart, so they may come from different
  pairs. The timing sense is negative or positive unate when every pair agrees.
- Energy is the supply energy (VPWR and VMID) from the start of the edge, less the final state's
  static power over the window. Half the load's C times the output step squared is taken off too,
  but only where the evaluator finds nothing but fixed levels passing to the output at its higher
  level. An output charged through a pass device from an input (Y of axt_and2n_1 always, and YN
  unless A is at 0 with B below 2) is paid for by the input's driver, so its load stays in. Taking
  it off regardless had given axt_and2n_1 a rise plus fall energy of -555 fJ at 0.181 pF (tt),
  where sign-off's arcs check found 67 fJ from the supplies. Energy is taken over the steps between
  levels 0 and 2 only, because these are the edges that Liberty's function describes. The rise plus
  fall energy then follows the kit's convention. Where one step moves two outputs (Y and YN), each
  output's table gets half the energy, so a tool that adds up both pins counts the edge once.
- Pin capacitance is the charge drawn from the input source during its own ramp, less the final
  state's static input current over the ramp, divided by the step. It is measured at the centre
  slew (0.122 ns) and the smallest load (0.0005 pF), and is the worst over the pairs, per edge.
  Current after the ramp is left out, because in a pass-transistor cell it is mostly the output
  load charged through the pass device. Taken over the whole window at the grid centre, the load
  put A of axt_and2n_1 at 126 fF.
- The Miller charge of a literal that switches during the ramp is counted, and so is contention
  during the ramp. In axt_and2n_1, A 0->1 with B at 2 drives Y through the pass pair while the NTI
  of A, with only VMID on its gate, is slow to turn the pull-down of Y off. That pair sets the rise
  capacitance of A.
- A complement pin (AN, BN) has timing arcs with its pair's tables and the opposite sense, because
  both midpoints fall at the same time. It has no internal power of its own.
- Leakage is an operating point per input state. States with every input at level 0 or 2 go into
  Liberty with a `when` condition, and `cell_leakage_power` is their mean. doc/leakage.md lists every
  state, level 1 included.

VPWR, VGND and VMID are pg_pins. VMID is a primary power pin with its own voltage_map at the corner's
VMID, and VPB and VNB are the n-well and p-well pins as in the kit.

## Time step and window

Each transient uses `.option gmin=1e-15 method=gear`. With the default trapezoidal method the supply
current rang from point to point after the edge (about 7 uA either way at tt), which made the
energy of a single point meaningless. The maximum time step is 25 ps, or the window divided by 200
where that is shorter. R7 asks for 100 ps or less. At 100 ps, though, the arcs_and2n bench
(`signoff run signoff/axtern.toml --only spec`) found the B to YN rise slew of axt_and2n_1 at ss
5.6% off its 10 ps run (453 against 429 ps at the grid centre). Characterised again at that point
with a 50 ps step, the A to YN rise slew was still 4.2% off. Without the finer step for short windows the fall slew of
axt_nti_1 at the smallest load was up to 12.7% off a 2 ps run.

The window starts at the ramp end plus 1 ns plus 400 kohm times the load. It doubles, at most six
times, until every moving output ends within half its nominal step of its target level and changed by
less than 0.5% of VDD over the last quarter of the window. A run that never settles fails the
characterisation. The target, not the distance moved, is what counts, because an output of
axt_cyc1_1 passes level 2 for about 2 ns at tt on its way from 1 to 0 and can rest there long enough
to look settled. With the distance rule a 1 ns window ended during that visit.

## Verilog delays

verilog/CELL.v is the hand-written model cells/CELL/CELL.v with a specify block written by
`python -m axtern.liberty verilog` from both libraries. Each path takes the worse of the tt and ss
`cell_rise` and `cell_fall` at the table centre (slew 0.122 ns, load 0.0095 pF). For axt_nti_1 this
is `(A => Y) = (4.794, 2.093)`, both from ss. `[library] verilog` in signoff/axtern.toml points at
these files, and the hand-written models stay the source of the function.

## Sign-off

`signoff run signoff/axtern.toml --only liberty,arcs,logic,rebuilt,spec` on the cells built so far gave:

| check | cell | result |
|---|---|---|
| rebuilt | all | lib/, verilog/, lef/ and the corner file equal a fresh build |
| liberty | all | OpenSTA and Yosys read both libraries, with pins, area and conditions agreeing |
| logic | axt_nti_1, axt_pti_1 | passes at tt and ss, Verilog and Liberty function `!A` |
| logic | axt_and2n_1 | passes at tt and ss with `legal = "(A ^ AN) & (B ^ BN)"`, functions `A&B` and `!(A&B)` |
| logic, arcs | axt_tiem_1 | stated bench truth_tiem instead, as a level-1 output is `1'bx` in Verilog and no Liberty function holds it |
| logic, arcs | axt_tap_1 | stated bench static_tap instead, as a tap has no signal pin |
| logic, arcs | axt_fill_1, axt_fill_2 | nothing to simulate, as a fill cell has no output |
| arcs | axt_nti_1 | rise delay, capacitance, energy and leakage pass; the fall delay and slew and the rise slew at 1.5 ns input slew do not |
| arcs | axt_pti_1 | fall delay and slew, capacitance, energy and leakage pass; the rise delay (tt, ss) and rise slew (tt) do not |
| arcs | axt_and2n_1 | leakage, energy and the capacitance of AN, B and BN pass, and that of A at ss; the capacitance of A at tt and 209 of 244 delay and slew items do not |
| spec | arcs benches | nti_arcs_tables_off, pti_arcs_tables_off, and2n_arcs_tables_off and and2n_capacitance_off are 0 at tt and ss |

Sign-off's arcs check steps each input between 0 and 2 only, with the side inputs at 0 or 2, while
Liberty holds the worst over every level pair and side level. For the NTI fall the worst pair is A
from 0 to 1, where the pull-down has only VMID on its gate. At tt, slew 10 ps and load 1.3 fF the
table gives 374 ps and sign-off's full-swing run 26 ps. At the 1.5 ns input slew the rise slew is
worst from A 1 to 0 (771 ps against 520 ps for 2 to 0). For the PTI rise the worst pair is A from 2
to 1, the slow edge of finding R11 (at tt, slew 0.28 ns and load 0.5 fF, 442 ps against 147 ps from
2 to 0).

In axt_and2n_1 the worst cases hold an output at level 1 or pull it to VMID. The A to Y fall is
worst from A 2 to 0 with B at 1, where Y falls from VMID (2209 ps against 29.9 ps with B at 2, tt,
slew 53 ps, load 1.3 fF). The B to Y fall is worst from B 2 to 1 with A at 2, where Y is pulled from
VDD to VMID (1375 ps against 187 ps at tt, slew 10 ps, load 1.3 fF). Every failing delay and slew
item of the cell has the table above sign-off's figure. At each of them the characteriser's own
full-swing run, at the same side state and grid point, was within 4.7% of sign-off's figure, so the
difference is the level pair and not the measurement. The capacitance of A at tt is worst from A 0
to 1 with B at 2. A then drives Y through the pass pair against the pull-down of Y, which the NTI
of A, with VMID on its gate, turns off slowly (35.2 fF against sign-off's 11.1 to 23.1 fF over its
full-swing steps). These items stand under 'tool:' rows of signoff/pending.

The arcs benches stand in for them. `python -m axtern.characterise CELL --signoff` simulates every
pair again on sign-off's extraction with a 10 ps maximum step, at the grid centre and at the
centre slew with the smallest load. It takes the worst over the pairs and compares it with each
timing table and each rise and fall capacitance of the committed library. The rows
CELL_arcs_tables_off allow no table more than 5% and 2 ps off, and and2n_capacitance_off allows no
capacitance more than 5% off. The bench reads table names with its own mapping, apart from the
writer's.

| bench | corner | worst table error | worst capacitance error |
|---|---|---|---|
| arcs_nti | tt, ss | 0.30%, 0.15% | |
| arcs_pti | tt, ss | 2.7%, 1.5% | |
| arcs_and2n | tt | 1.25% (3.8 ps) | 0.05% |
| arcs_and2n | ss | 0.86% (4.8 ps) | 0.69% |

The planted fault liberty_delay_edges_swapped (tests/faults/) makes the writer put the fall delays
in `cell_rise`, and sign-off's faults check found the bench catching it with 2 tables off at tt.
That run was made before axt_and2n_1 was characterised and was not repeated here. The same command
on axt_tap_1 is the static_tap bench, whose row holds the tap's largest DC supply current under
0.001 nA (it printed 0 at both corners).

## Checks against a second method

The tests in tests/test_characterise.py (`make test`) compare the committed tt library with a hand
calculation or a separate ngspice deck. Tolerances are tight enough to catch a factor of 2 or a
swapped edge.

| figure | second method | library | other | tolerance |
|---|---|---|---|---|
| axt_nti_1 rise delay, slew 10 ps, load 0.181 pF | C VDD/2 over the pull-up current at VDD/2 (4.618 uA, tech/levels.toml) | 36.03 ns | 35.33 ns | 15% |
| A rise capacitance of axt_nti_1 and axt_and2n_1 | Q/V over the input ramp of every rising step of A, separate deck, 1 ps maximum step | 7.92 and 35.2 fF | within 5% | 5% |
| rise and fall energy, load 0.181 pF less load 0.0005 pF | half of C VDD^2 | 0.2975 and -0.2920 pJ | 0.2929 pJ | 10% |
| axt_and2n_1 Y rise plus fall energy from A and from B, load 0.181 pF less load 0.0005 pF | no change, as the load is charged from A or B | 20.2 and 15.8 fJ | 0 | 0.1 C VDD^2 (58.6 fJ) |
| axt_and2n_1 energy of B 0 to 2 with A at 2, slew 10 ps, load 0.5 fF | supply energy over 10 ns, separate deck | 19.8 fJ | 50.6 fJ | 10%, a listed miss |
| leakage when `!A` and `A` | operating point, separate deck | 0.000504 and 0.00217 nW | within 5% | 5% |
| fall delay and slew grid, 49 points each | the same runs with a 2 ps maximum step | | every point within the tolerance | 5% or 2 ps |

The whole-window charge of A 0 to 1 with B at 2 in axt_and2n_1 is more than 1.5 times the ramp
figure, which is what the ramp leaves out. The energy miss is a weakness of the window. The window
ends once the outputs settle, while the NTI of BN, with its weak hvt pull-up, is still rising and
the inverter after it still draws current. The delay and slew tables are not affected, but the
energy of that edge is 2.5 times the library's. The test stays in as a strict expected failure.

## Run time

The machine has 8 cores, shared with other jobs. With build/ emptied except for the venv, `time make
-j2 cells` gave:

| cells | maximum step | wall time | CPU time | load average during the run |
|---|---|---|---|---|
| axt_tap_1, axt_nti_1, axt_tiem_1 | 100 ps | 54 s | 105 s | about 6 |
| the same and axt_pti_1 | 100 ps | 133 s | 145 s | 9 rising to 18 |
| the same and axt_and2n_1 | 100 ps | 211 s | 307 s | about 9 |
| the same | 25 ps | 591 s | 903 s | 3 to 4 |

Every run covers tt and ss, with netlists, layout and extraction included. We take CPU time over 2
as the estimate for 2 cores, which gives 7.5 minutes for the five central cells at the 25 ps step.
axt_and2n_1 has 20 input steps (980 runs a corner) against the 4 of each literal, and it takes most
of the time.

The step of 25 ps cost about 0.26 s of CPU time per run against 0.11 s at 100 ps. At that rate the
plan's 12,348 edges would need about 53 CPU-minutes, or about 27 minutes on 2 cores, which is over
the budget of 20 minutes. The fine step matters only near the edges, so a step that is fine during
the ramp and the output's transition and coarse while the window waits to settle would win most of
it back. This is an estimate, as only five cells are built.
