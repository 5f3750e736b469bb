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
| tt | lib/axtern__tt_025C_1v80.lib | 1.80 | 0.8199 | 25 C |
| ss | lib/axtern__ss_100C_1v60.lib | 1.60 | 0.6948 | 100 C |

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
  static power over the window and half the load's C times the output step squared. It is taken
  over the steps between levels 0 and 2 only, because these are the edges that Liberty's function
  describes. The rise plus fall energy then follows the kit's convention. Where one step moves two
  outputs (Y and YN), each output's table gets half the energy, so a tool that adds up both pins
  counts the edge once.
- Pin capacitance is the charge drawn from the input source from the start of the edge, less the
  final state's static input current over the window, divided by the step. It is measured at the
  grid centre (slew 0.122 ns, load 0.0095 pF) and is the worst over the pairs, per edge.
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
energy of a single point meaningless. The maximum time step is 100 ps (R7), or the window divided by
200 where that is shorter. Without the finer step for short windows the fall slew of axt_nti_1 at
the smallest load was up to 12.7% off a 2 ps run.

The window starts at the ramp end plus 1 ns plus 400 kohm times the load. It doubles, at most six
times, until every moving output has covered half its nominal step and changed by less than 0.5% of
VDD over the last quarter of the window. A run that never settles fails the characterisation.

## Verilog delays

verilog/CELL.v is the hand-written model cells/CELL/CELL.v with a specify block written by
`python -m axtern.liberty verilog` from both libraries. Each path takes the worse of the tt and ss
`cell_rise` and `cell_fall` at the table centre (slew 0.122 ns, load 0.0095 pF). For axt_nti_1 this
is `(A => Y) = (4.828, 3.413)`, both from ss. `[library] verilog` in signoff/axtern.toml points at
these files, and the hand-written models stay the source of the function.

## Sign-off

`signoff run signoff/axtern.toml --only liberty,arcs,logic,rebuilt` on the cells built so far gave:

| check | cell | result |
|---|---|---|
| liberty | all | OpenSTA and Yosys read both libraries, with pins, area and conditions agreeing |
| logic | axt_nti_1, axt_pti_1 | passes at tt and ss, Verilog and Liberty function `!A` |
| logic | axt_tiem_1 | fails, a level-1 output is `1'bx` in Verilog and no Liberty function holds it |
| logic, arcs | axt_tap_1 | stated bench static_tap instead, as a tap has no signal pin |
| arcs | axt_nti_1 | rise delay, capacitance, energy and leakage pass; the fall delay and slew and the rise slew at 1.5 ns input slew do not |
| arcs | axt_pti_1 | fall delay and slew, capacitance, energy and leakage pass; the rise delay (tt, ss) and rise slew (tt) do not |

Sign-off's arcs check steps A from 0 to 2 only, while Liberty holds the worst pair. For the NTI fall
the worst pair is A from 0 to 1, where the pull-down has only VMID on its gate. At tt, slew 10 ps and
load 1.3 fF the table gives 331 ps and sign-off's full-swing run 26 ps. At the 1.5 ns input slew the
rise slew is worst from A 1 to 0 (759 ps against 520 ps for 2 to 0). For the PTI rise the worst pair
is A from 2 to 1, the slow edge of finding R11 (at tt, slew 0.28 ns and load 0.5 fF, 469 ps against
147 ps from 2 to 0). These items stand under 'tool:' rows of signoff/pending.

The arcs_nti and arcs_pti benches stand in for them. `python -m axtern.characterise axt_nti_1 --signoff` simulates
every pair again at the grid centre on sign-off's extraction, with a 10 ps maximum step, takes the
worst and compares it with each timing table of the committed library. The row nti_arcs_tables_off
allows no table more than 5% and 2 ps off, and so does pti_arcs_tables_off. The worst error was
0.37% (8 ps) at tt and 0.75% (36 ps) at ss for the NTI, and 3.4% (4 ps) at tt and 1.5% (2.4 ps) at ss
for the PTI. The bench reads table names with its own mapping, apart from the writer's. The planted fault
liberty_delay_edges_swapped (tests/faults/) makes the writer put the fall delays in `cell_rise`, and
sign-off's faults check found the bench catching it with 2 tables off at tt. The same command on
axt_tap_1 is the static_tap bench, whose row holds the tap's largest DC
supply current under 0.001 nA (it printed 0 at both corners).

## Checks against a second method

The tests in tests/test_characterise.py (`make test`) compare the committed tt library with a hand
calculation or a separate ngspice deck. Tolerances are tight enough to catch a factor of 2 or a
swapped edge.

| figure | second method | library | other | tolerance |
|---|---|---|---|---|
| axt_nti_1 rise delay, slew 10 ps, load 0.181 pF | C VDD/2 over the pull-up current at VDD/2 (4.618 uA, tech/levels.toml) | 36.03 ns | 35.33 ns | 15% |
| A rise capacitance | Q/V of a 0 to VMID step, separate deck | 10.03 fF | Q/V matches within 5% | 5% |
| rise and fall energy, load 0.181 pF less load 0.0005 pF | half of C VDD^2 | 0.2975 and -0.2920 pJ | 0.2929 pJ | 10% |
| leakage when `!A` and `A` | operating point, separate deck | 0.000504 and 0.00217 nW | within 5% | 5% |
| fall delay and slew grid, 49 points each | the same runs with a 2 ps maximum step | | worst 0.87% and 0.21% | 5% or 2 ps |

Note that a full-swing step gives 7.97 fF for the A pin, so the worst pair (to VMID) is 26% above the
binary figure.

## Run time

The machine has 8 cores, shared with other jobs. With build/ emptied except for the venv, `time make
-j2 cells` gave:

| cells | wall time | CPU time | load average during the run |
|---|---|---|---|
| axt_tap_1, axt_nti_1, axt_tiem_1 | 54 s | 105 s | about 6 |
| the same and axt_pti_1 | 133 s | 145 s | 9 rising to 18 |

Both runs cover tt and ss, with netlists, layout and extraction included. The wall time of the second
run is inflated by the other jobs, so we take CPU time over 2 as the estimate for 2 cores (73 s). One
characterisation of axt_nti_1 takes 20 s of CPU time at tt and 23 s at ss, of which about 10 s is
model loading, and axt_pti_1 takes 22 s and 24 s.

axt_and2n_1 has 20 input steps (980 runs a corner) against the 4 of each literal. One
characterisation of a work-in-progress axt_and2n_1 schematic netlist, with no parasitics, took 115 s of
CPU time at tt. Taking about 2.5 minutes a corner once it is extracted, the central cells need about
7.5 CPU-minutes, or about 4 minutes on 2 cores. At the 0.11 s per run that axt_and2n_1 took, the
plan's 12,348 edges would need about 23 CPU-minutes, or about 12 minutes on 2 cores, inside the budget
of 20 minutes. These are estimates, as only four cells are built.
