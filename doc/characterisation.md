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
  it off regardless had given the first AND/NAND (the cell drawn before one path per output) a rise
  plus fall energy of -555 fJ at 0.181 pF (tt), where sign-off's arcs check found 67 fJ from the
  supplies. Energy is taken over the steps between levels 0 and 2 only, because these are the edges
  that Liberty's function describes. The rise plus fall energy then follows the kit's convention.
  Where one step moves two outputs (Y and YN), each output's table gets half the energy, so a tool
  that adds up both pins counts the edge once.
- Pin capacitance is the charge drawn from the input source, less the final state's static input
  current over the same time, divided by the step. It is measured at the centre slew (0.122 ns) and
  the smallest load (0.0005 pF), and is the worst over the pairs, per edge.
- A pin that drives only gates (A of axt_nti_1 and axt_pti_1) gives its charge over the whole
  window. The worst pair of the NTI is a step to or from VMID, where the output moves slowly and
  most of the Miller charge arrives after the input ramp has ended. At tt, A 0->1 of axt_nti_1 gave
  6.12 fF over the ramp alone (the last `make cells` before this rule) and 10.07 fF over the window,
  where sign-off found 10.05 fF. The PTI's worst pair stays the full-swing step (5.77 fF for A 2->0
  at tt).
- A pin that is the source of a pass branch (every input of axt_and2n_1) gives its charge over its
  own ramp only. Later current is mostly the output load charged through the pass device. Taken
  over the whole window at the grid centre, the load put A of the first AND/NAND at 126 fF. The
  Miller charge of a literal that switches during the ramp is counted, and so is any contention
  during the ramp. In the first AND/NAND, A 0->1 with B at 2 drove Y through the pass pair while
  the NTI of A, with only VMID on its gate, was slow to turn the pull-down of Y off, and that pair
  set the rise capacitance of A at 35.2 fF (tt). The one-path cell has no such contention (review
  R15). In the `make cells` of main behind the current lib/, its rise capacitance of A is 15.42 fF
  at tt (A 0->2 with B at 2) and 14.50 fF at ss (A 0->1 with B at 2, with 0->2 at 14.48 fF).
  A timer therefore leaves that load out of the driving cell's delay. An edge onto VMID through a
  transmission pair also ends in a tail that the tables' ramp does not have. A cell driven by
  axt_park_1 arrived after OpenSTA's maximum arrival at tt and ss, on B 0 to 1 of axt_or2n_1 with A
  at 0 and on A 2 to 1 of axt_pti_1.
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
energy of a single point meaningless. The maximum time step is 25 ps, or the window divided by 1000
where that is shorter. R7 asks for 100 ps or less. At 100 ps, though, the arcs_and2n bench
(`signoff run signoff/axtern.toml --only spec`) found the B to YN rise slew of the first AND/NAND
at ss 5.6% off its 10 ps run (453 against 429 ps at the grid centre). Characterised again at that
point with a 50 ps step, its A to YN rise slew was still 4.2% off. These runs were not repeated on
the one-path cell. Without the finer step for short windows the fall slew of axt_nti_1 at the
smallest load was up to 12.7% off a 2 ps run.

The window was first divided by 200. Sign-off's first run at the worst pair (Sign-off at the worst
pair, below) then found the rise slew of axt_pti_1 at tt, slew 282 ps, load 0.5 fF, 2.4 ps under
the table (27.41 against 29.82 ps), and `characterise.characterise()` at that single point with a
1 ps maximum step gave 27.30 ps. That edge takes 27 ps
after an input ramp of 470 ps, so the window is long and the step was about 9 ps. Characterising
axt_pti_1 at tt again with the window divided by 1000 moved 20 of its 392 delay and slew points by
more than 5% and 2 ps (up to 9.6 ps, all fast rise slews at the two largest input slews). At the
three largest input slews and the three smallest loads, dividing by 5000 moved no point by more than
0.6 ps from the run at 1000. The PTI run at tt took 30 s, against 27 s at 200.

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
is `(A => Y) = (4.792, 2.096)`, both from ss. `[library] verilog` in signoff/axtern.toml points at
these files, and the hand-written models stay the source of the function.

## Sign-off

The results below come from `taskset -c 4,5 signoff run signoff/axtern.toml --only
arcs,logic,liberty` on main's build with the one-path axt_and2n_1 (the `make cells` behind the
current lib/, at commit 49ed12b). The spec row is from `--only spec` on the same build (Arcs benches,
below). The rebuilt and lock checks were not run on this build.

| check | cell | result |
|---|---|---|
| liberty | all | OpenSTA and Yosys read both libraries, with pins, area and conditions agreeing |
| logic | axt_nti_1, axt_pti_1 | passes at tt and ss, Verilog and Liberty function `!A` |
| logic | axt_and2n_1 | passes at tt and ss with `legal = "(A ^ AN) & (B ^ BN)"`, functions `A&B` and `!(A&B)` |
| logic, arcs | axt_tiem_1 | stated bench truth_tiem instead, as a level-1 output is `1'bx` in Verilog and no Liberty function holds it |
| logic, arcs | axt_tap_1 | stated bench static_tap instead, as a tap has no signal pin |
| logic, arcs | axt_fill_1, axt_fill_2 | nothing to simulate, as a fill cell has no output |
| arcs | axt_nti_1 | 19 of 24 items pass, among them the rise delay, capacitance, energy and leakage; the fall delay and slew and the rise slew at 1.5 ns input slew do not |
| arcs | axt_pti_1 | 15 of 18 items pass, among them the fall delay and slew, capacitance, energy and leakage; the rise delay (tt, ss) and rise slew (tt) do not |
| arcs | axt_and2n_1 | leakage, energy and the capacitance of A, AN, B and BN pass at tt and ss, as do 38 of the 232 delay and slew items; the other 194 do not |
| spec | arcs benches | nti_arcs_tables_off, pti_arcs_tables_off, and2n_arcs_tables_off and and2n_capacitance_off are 0 at tt and ss |

Each configuration steps one level pair per input, set by the pin's `levels` key and by default 0 and
VDD, with the side inputs at their two logic levels. Liberty holds the worst over every level pair
and side level, and which pair is worst changes from one grid point to the next. For the NTI fall the
worst pair is A from 0 to 1, where the pull-down has only VMID on its gate. At tt, slew 10 ps and load
1.3 fF the table gives 374.4 ps and sign-off's full-swing run 26.15 ps. At the 1.5 ns input slew the
rise slew is worst from A 1 to 0 (769.9 ps against 520.2 ps for 2 to 0). For the PTI rise the worst
pair is A from 2 to 1, the slow edge of finding R11 (at tt, slew 0.28 ns and load 0.5 fF, 442.2 ps
against 147.4 ps from 2 to 0).

In axt_and2n_1 the worst cases hold an output at level 1 or pull it to VMID. The A to Y fall is worst
from A 2 to 0 with B at 1, where Y falls from VMID (2102 ps against sign-off's 33.73 ps with B at VDD,
tt, slew 53 ps, load 1.3 fF). The B to Y fall is worst from B 2 to 1 with A at 2, where Y is pulled
from VDD to VMID (1549 ps against 217.3 ps at tt, slew 10 ps, load 1.3 fF). Every failing delay and
slew item of the cell has the table above sign-off's figure. These items stand in signoff/pending
under the level pairs that set them.

The capacitance of A now passes at both corners. Sign-off holds the pin's `capacitance`, the larger of
rise and fall (15.42 fF at tt, 14.63 fF at ss), to the 11.11 to 16.98 fF and 11.15 to 17.23 fF of its
full-swing steps. In the first AND/NAND it
failed at tt. There, A 0 to 1 with B at 2 drove Y through the pass pair against the pull-down of Y,
which the NTI of A turned off slowly with VMID on its gate (35.21 fF against sign-off's 11 to
22.45 fF). One path per output removed that contention (review R15), and its pending row went with it.

### Sign-off at the worst pair

Sign-off's own arcs check was run once more at the worst pair of each literal, as the second
simulation of the worst-pair delays. The configuration was kept outside the repository as
/tmp/lvl/axtern_levels.toml and run from the project's root with `signoff run
/tmp/lvl/axtern_levels.toml --only arcs -v`:

```toml
include = ["signoff/axtern.limits.toml", "signoff/axtern.corners.toml"]
name = "axtern_levels"

[library]
cells = ["axt_nti_1", "axt_pti_1"]
layout = "build/gds/{cell}.gds"
schematic = "build/cells/{cell}.spice"
lef = ["lef/{cell}.lef"]
verilog = "verilog/{cell}.v"
bias = {VMID = "vmid"}

[[cell]]
name = "axt_nti_1"
levels = {A = [0, "vmid"]}

[[cell]]
name = "axt_pti_1"
levels = {A = ["vmid", "vdd"]}
```

It passed 34 of 42 items. The items that the worst pair sets agree with Liberty:

| cell | corner | item | Liberty | sign-off at the worst pair | full-swing run |
|---|---|---|---|---|---|
| axt_nti_1 | tt | A-Y fall delay, slew 10 ps, load 1.3 fF | 374.4 ps | 374.3 ps | 26.15 ps |
| axt_nti_1 | tt | A-Y fall slew, same point | 226.0 ps | 226.3 ps | 12.47 ps |
| axt_nti_1 | tt | A-Y rise slew, slew 1.5 ns, load 0.5 fF | 769.9 ps | 773.7 ps | 520.2 ps |
| axt_nti_1 | ss | A-Y fall delay, slew 282 ps, load 3.6 fF | 1303 ps | 1302 ps | 150.4 ps |
| axt_nti_1 | ss | A-Y fall slew, same point | 923.7 ps | 924.7 ps | 61.73 ps |
| axt_nti_1 | tt, ss | A capacitance | 10.07, 9.794 fF | 10.05 to 10.07, 9.774 to 9.79 fF | |
| axt_pti_1 | tt | A-Y rise delay, slew 282 ps, load 0.5 fF | 442.2 ps | 434.3 ps | 147.4 ps |
| axt_pti_1 | tt | A-Y rise slew, same point | 27.38 ps | 27.42 ps | 23.45 ps |
| axt_pti_1 | ss | A-Y rise delay, slew 53 ps, load 181 fF | 2480 ps | 2461 ps | 1985 ps |

The full-swing column is from the sign-off run above. The eight items that failed show
why no single pair serves a cell:

- The NTI rise delay at its three bends (tt) and at the ss grid point is worst from A 2 to 0, so
  the table lies 7 to 54% above the step from VMID (at tt, slew 1.5 ns, load 0.5 fF, 1520 against
  985.9 ps).
- The leakage of state A of the NTI is taken with A at VMID, where the NTI draws 65.4 nW at tt and
  27.5 nW at ss, against 2.171 and 2.335 pW in Liberty with A at VDD.
- The leakage of state !A of the PTI is taken with A at VMID, 1.288 nW at tt and 1.673 nW at ss
  against 4.156 and 8.337 pW in Liberty.

The first run of this configuration, against the library characterised with the window divided by
200, also failed the PTI rise slew at tt (29.82 ps in Liberty against 27.41 ps), which led to the
finer step above.

### Arcs benches

The arcs benches stand in for the open items. `python -m axtern.characterise CELL --signoff`
simulates every pair again on sign-off's extraction, at the grid centre and at the centre slew with
the smallest load. Its maximum step is 10 ps, or the window divided by 5000 where that is shorter.
The bench must divide the window more finely than the characteriser does, because with both at 1000
it repeated the characteriser's own runs and found every table within 0.07% and 2 ps. It takes the
worst over the pairs and compares it with each timing table and each rise and fall capacitance of
the committed library. The rows
CELL_arcs_tables_off allow no table more than 5% and 2 ps off, and and2n_capacitance_off allows no
capacitance more than 5% off. The bench reads table names with its own mapping, apart from the
writer's. The figures below are from `taskset -c 4,5 signoff run signoff/axtern.toml --only spec`
on main's build at commit 49ed12b, with the one-path axt_and2n_1 (each bench's command.log). The
largest error in percent and the largest in picoseconds may come from different tables.

| bench | corner | largest table error | largest capacitance error |
|---|---|---|---|
| arcs_nti | tt | 0.08%, 2.1 ps | 0.007% |
| arcs_nti | ss | 0.05%, 1.0 ps | 0.009% |
| arcs_pti | tt | 0.06%, 0.2 ps | 0.02% |
| arcs_pti | ss | 0.05%, 0.2 ps | 0.03% |
| arcs_and2n | tt | 0.07%, 0.5 ps | 0.01% |
| arcs_and2n | ss | 0.11%, 2.7 ps | 0.10% |

The planted fault liberty_delay_edges_swapped (tests/faults/) makes the writer put the fall delays
in `cell_rise`, and sign-off's faults check found the bench catching it with 2 tables off at tt.
That run was made before axt_and2n_1 was characterised and was not repeated here. The same command
on axt_tap_1 is the static_tap bench, whose row holds the tap's largest DC supply current under
0.001 nA (it printed 0 at both corners).

### Tie, decap and antenna diode

`signoff run signoff/axtern.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec`
with axt_conb_1, axt_decapm_4 and axt_ant_1 in the library gave:

| check | cell | result |
|---|---|---|
| logic | axt_conb_1 | passes at tt and ss, Verilog and Liberty functions `1` (HI) and `0` (LO); no arc to simulate |
| logic, arcs | axt_decapm_4 | stated bench decap instead, as a decap has no signal pin |
| logic, arcs | axt_ant_1 | stated bench antenna instead, as the diode has no output |
| liberty | axt_ant_1 | passes with DIODE as an input pin with its capacitance and no arc |

A cell with an input and no output is stepped over every level pair of that input with nothing to
load, and its pin capacitance is the charge over the ramp divided by the swing, as for any other
input. DIODE gives 0.964 fF at tt and 1.078 fF at ss, the worst over the pairs (0 to 1, where the
junction has the least reverse bias). For the full step from 0 to 2 it gives 0.902 fF at tt, of which
0.39 fF is the extracted wiring of the pin, and the kit's diode_2, with 2% more diode area, carries
0.878 fF in its tt library. The two agree within 3%, which we take as the second method for this
figure (build/char/tt/axt_ant_1.json, read at the centre slew).

## Checks against a second method

The tests in tests/test_characterise.py (`make test`) compare the committed tt library with a hand
calculation or a separate ngspice deck. Tolerances are tight enough to catch a factor of 2 or a
swapped edge. Apart from the worst-pair row, the figures below are from `pytest
tests/test_characterise.py` on main's build at commit 49ed12b, with each test's two figures read by
a script kept outside the repository that builds the same decks.

| figure | second method | library | other | tolerance |
|---|---|---|---|---|
| axt_nti_1 rise delay, slew 10 ps, load 0.181 pF | C VDD/2 over the pull-up current at VDD/2 (4.618 uA, tech/levels.toml) | 36.03 ns | 35.33 ns | 15% |
| A rise capacitance of axt_nti_1 and axt_and2n_1 | Q/V of every rising step of A, separate deck, 1 ps maximum step, over 5 ns (NTI) or the input ramp (AND/NAND) | 10.07 and 15.42 fF | 10.07 and 15.42 fF | 5% |
| worst-pair delay, slew and capacitance of axt_nti_1 and axt_pti_1 | sign-off's own arcs check at the worst pair (Sign-off at the worst pair, above) | 374.4 ps (NTI fall, tt) | 374.3 ps | 5% or 2 ps |
| rise and fall energy, load 0.181 pF less load 0.0005 pF | half of C VDD^2 | 0.2969 and -0.2913 pJ | 0.2929 pJ | 10% |
| axt_and2n_1 Y rise plus fall energy from A and from B, load 0.181 pF less load 0.0005 pF | no change, as the load is charged from A or B | 11.8 and 16.8 fJ | 0 | 0.1 C VDD^2 (58.6 fJ) |
| axt_and2n_1 energy of B 0 to 2 with A at 2, slew 10 ps, load 0.5 fF | supply energy over 10 ns, separate deck | 18.8 fJ | 52.2 fJ | 10%, a listed miss |
| leakage when `!A` and `A` | operating point, separate deck | 0.000504 and 0.00217 nW | 0.000504 and 0.00217 nW | 5% |
| fall delay and slew grid, 49 points each | the same runs with a 2 ps maximum step | | every point within the tolerance | 5% or 2 ps |

The capacitance test also takes the charge of A 0 to 1 with B at 2 in axt_and2n_1 over 2.5 ns,
which adds Y and its load, charged through the pass pair after the ramp. In the one-path cell this
is 20.1 fF, 1.30 times the written rise capacitance. In the first AND/NAND the same charge was more
than 1.5 times its 35.2 fF, because of the contention on Y.

The energy miss is a weakness of the window. The window ends once the outputs settle, while the NTI
of BN, with its weak hvt pull-up, is still rising and the inverter after it still draws current.
The delay and slew tables are not affected, but the energy of that edge is 2.8 times the library's
(52.2 against 18.8 fJ). The same deck, probed from a script outside the repository, starts B at
0.2 ns and has drawn 18.8 fJ by 1.5 ns. The NTI output of BN (nbn) is then at 0.22 V and passes
VDD/2 near 3 ns. The inverter after it (pb) draws 14.9 uW at 3 ns and has fallen by 5 ns, when the
energy is 47.6 fJ. The test stays in as a strict expected failure.

## Run time

`.ci/run` on a fresh clone of commit 78c0bef, with the fourteen library cells, ended green in 2820 s
under `taskset -c 0,1` (two cores, with the other six idle): install 20 s, make cells 1343 s, make block
75 s, make datasheet 33 s, make test 312 s and sign-off 1037 s. Sign-off's check lines printed 609 s for
spec, 320 s for arcs and 427 s for the planted faults. On all eight cores the same commit took 1550 s,
483 s of it in make cells. An earlier two-core run, of commit 072dd13 under `taskset -c 6,7` while other
builds ran on the other six cores, took 2488 s in make cells and 3161 s up to sign-off, and was stopped
after 48 minutes of sign-off, so a loaded machine can still take CI past 60 minutes.

With axt_mul3_1 in the library, as it was for a while on branch work, `time make -j3 cells` from a build/ without views or a venv took
65 min 27 s wall and 115 min 50 s CPU, at a load average of 9 to 13 from other jobs. axt_mul3_1 has
1176 runs a corner, the most after axt_park_1's 2352, and its tt and ss processes ran side by side near
the end.

The machine has 8 cores, shared with other jobs. With build/ emptied except for the venv, `time make
-j2 cells` gave the figures below. Every run covers tt and ss, with netlists, layout and extraction
included, and the last two rows built the first AND/NAND.

| cells | maximum step | wall time | CPU time | load average during the run |
|---|---|---|---|---|
| axt_tap_1, axt_nti_1, axt_tiem_1 | 100 ps | 54 s | 105 s | about 6 |
| the same and axt_pti_1 | 100 ps | 133 s | 145 s | 9 rising to 18 |
| the same and axt_and2n_1 | 100 ps | 211 s | 307 s | about 9 |
| the same | 25 ps | 591 s | 903 s | 3 to 4 |

With the window divided by 1000 instead of 200, `time make -j2 commit-views` on the seven cells of
the first AND/NAND's library, extraction included, took 647 s wall and 931 s CPU at a load average
of about 11, against 342 s and 517 s for the same characterisation at 200 without extraction.

On main's build at commit 49ed12b, with the one-path axt_and2n_1, we timed the characterisation
alone under `taskset -c 4,5 make -j2`, one corner at a time, at a load average of 5 to 12:

| corner | runs | wall time | CPU time |
|---|---|---|---|
| tt | 1372 | 446 s | 435 s |
| ss | 1372 | 654 s | 496 s |

The libraries, Verilog models and leakage table that they wrote were equal, byte for byte, to the
committed ones. axt_and2n_1 has 20 input steps (980 runs a corner) against the 4 of each literal
(196 runs), and its single process takes most of the time. A corner on its own therefore takes at
least its CPU time even on 2 cores. With both corners to build, the two processes of axt_and2n_1
run side by side, and we take CPU time over 2 as the estimate for 2 cores, which gives about 7.8
minutes for the seven cells.

The step of 25 ps cost about 0.26 s of CPU time per run on the first AND/NAND with the window
divided by 200, against 0.11 s at 100 ps. On the one-path cell, with the window divided by 1000, a
run costs about 0.34 s. At that rate the plan's 12,348 edges would need about 70 CPU-minutes, or
about 35 minutes on 2 cores, which is over the budget of 20 minutes. The fine step matters only
near the edges, so a step that is fine during the ramp and the output's transition and coarse
while the window waits to settle would win most of it back. This is an estimate from the five
cells with runs at commit 49ed12b.
