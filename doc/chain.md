# Chain bench

A dual-rail cell passes its inputs to its outputs, so its output is never stronger than the cell that
drives it. A cell that passes its own truth bench from ideal sources can still settle wrong when another
cell drives it (review R15). The chain bench drives every pass input pair of every dual-rail cell from
the outputs of another extracted dual-rail cell and holds every settled output to the evaluator.

    python -m axtern.chain --corner ss --temp 25    # each wrong output and the worst one, then the figures
    python -m axtern.chain --signoff                # figures only, on sign-off's netlists and corner

Without `--signoff` the command joins build/extracted/CELL.spice of every dual-rail cell and of
axt_nti_1, at a corner of tech/levels.toml and its VMID, at the corner's temperature unless `--temp`
is given. With `--signoff` it takes the netlist, header and folder that sign-off gives the `chain`
bench, whose `cell` list names the same cells.

## Chains

benches/chain/links.toml lists one link for each driven cell, with the cell that drives it. The bench
refuses to run when a dual-rail cell of the evaluator has no link, so a new dual-rail cell needs one
`[[link]]` entry there and a name in the bench's `cell` list in signoff/axtern.toml. Everything else is
read from the evaluator (axtern/tdpl.py):

- The dual-rail cells are those with an output pair (Y, YN).
- The pass inputs of a cell are the inputs that some branch passes, directly or through the partner
  rail. Inputs that drive only literals, such as K in mul3, are not chained.
- The driver is fed from ideal sources on one input while its other inputs are held, chosen so that
  its Y takes each level once. A passed input is tried first. axt_and2n_1 drives on A with B at 2.

axt_and2n_1 drives axt_park_1 on A and on P, with the other of the two at each level and SLEEP at 0
and at 2, so each input is chained both while it is passed and while it is cut off.

While axt_mul3_1 was in the library it was driven on A from axt_and2n_1, from axt_park_1 and from
another mul3, with B at 0, 1 and 2, and every chain settled right at tt and ss, 25 and 100 C (sign-off's
chain run took 15 min 23 s). In the lane the park cell drives X (A) of mul3, so that link is the lane's
own. The cell is out of the library until the block's router can reach its outputs (doc/sizing.md), so
links.toml holds no mul3 link now.

For each link we build one chain for each pass input of the driven cell, each combination of levels on
its other inputs (0, 1 and 2, or 0 and 2 on a binary pin) and each depth:

| depth | stages |
|---|---|
| 2 | ideal source, driver, driven cell |
| 3 | ideal source, driver, a second driver fed on the same input, driven cell |

Y and YN of one stage drive the pass pair of the next (for example A and AN). The driven cell's Y and YN
each load one axt_nti_1 input and 5 fF. The chains run six to a deck with shared supplies (CASES_PER_DECK in
axtern/chain.py), and the decks of one corner and temperature run one after the other, each an ngspice
process with one thread. One deck of all 72 chains ran past the 900 s time-out at tt 25 C in a sign-off
run on a loaded machine. On the first twelve chains at tt 25 C, one core each at the same time, one deck
took 116 s, two decks of six 82 s and four decks of three 101 s (/tmp scripts calling
`chain.simulate` with each CASES_PER_DECK, not committed).

## Steps and reading

The driver's Y steps through 0 1 2 0 2 1 0, which holds every ordered change of level once. The ideal
edges take 0.1 ns. Each level is held 1 us and read 1 ns before the next edge, and again 500 ns earlier.

The hold leaves a wide margin. The review's closest chain used 134 mV of the 160 mV allowed at ss 25 C.
On the drawn one-path cell at ss 25 C the slowest output is Y on the 2 to 1 step through the B path,
three deep, with A at 2. With a 20 ns hold it was still 277 mV above VMID, and six outputs lay outside
10% of VDD. With a 50 ns hold every output was within 29 mV of its level, but outputs still moved by up
to 209 mV over the second half of the hold, so 35 counted unsettled. With 1 us none moved by 1 mV and the
worst error was 0.0012 mV. These runs changed only the hold and, in proportion, the time step.

Every output of every stage (the driver's too, because it is the driven cell's input) counts once at
each step in chain_wrong when it reads a level other than the evaluator's, lies more than 10% of VDD from
every level, or moves by more than 1 mV over the last 500 ns.

| figure | meaning |
|---|---|
| chain_wrong | settled outputs counted wrong, over every chain and step |
| worst_error_mv | largest distance of a settled output from the evaluator's level, in mV |

The locked row chain_wrong (at most 0) holds at tt and ss, at 25 and 100 C. The NTI loads are not
judged.

## Results

| cell | tt 25 C | tt 100 C | ss 25 C | ss 100 C |
|---|---|---|---|---|
| first axt_and2n_1 (main), chain_wrong | 52 | 54 | 54 | 54 |
| one-path axt_and2n_1, chain_wrong | 0 | 0 | 0 | 0 |
| one-path axt_and2n_1, worst_error_mv | 0.001 | 0.001 | 0.0012 | 0.001 |

Each run has 420 settled outputs. The first cell's figures come from `python -m axtern.chain --corner
tt|ss --temp 25|100` on the extracted cells of main. The one-path cell's come from `signoff sim
signoff/axtern.toml chain --at temp=25,100` on the cell as drawn on branch h-and2n (26 devices
extracted).

With B at 2 and the driver stepping from 0 to 1, the first cell's driven A (the driver's Y) settled at
0.3944 V (tt 25 C), 0.4147 V (tt 100 C), 0.3198 V (ss 25 C) and 0.3412 V (ss 100 C), and the driven Y
at 0.1772 V (tt 25 C) and 0.1410 V (ss 25 C). The review's own ngspice runs gave 0.394 V and 0.320 V for
the driven A, which checks the bench's deck and reading against a second simulation. The bench then
counts wrong outputs in every A-driven chain with B at 2 and in every three-deep chain, whose middle
stage has B at 2.

## Planted fault

tests/faults/and2n_pulldown_restored.patch leaves the two series devices out of the schematic and the
layout, so the views still agree and the cell's own truth bench passes. The `[[fault]]` entry
and2n_pulldown_restored expects it to fail the row chain_wrong. With the patch applied in a working
tree and the views rebuilt, the bench gave 52 wrong at tt 25 C and 54 at ss 25 C, as on main's cell. The
entry itself was not run through `signoff run --only faults`.

## Run time

With twelve chains to a deck, `python -m axtern.chain --corner tt` (25 C) and `python -m axtern.chain
--corner ss` (100 C) each took 5 min 50 s on one core (taskset -c 3 and -c 4), six decks of about a
minute each, with every one of the
72 chains settling right (chain_wrong = 0; worst error 0.001 mV at tt and 0.0024 mV at ss). The machine
ran a CI job and two cell builds at the time, so these are upper figures. Sign-off runs four corner and
temperature points, so the bench costs about 23 core-minutes of a CI run.

