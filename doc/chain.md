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

For each link we build one chain for each pass input of the driven cell, each combination of levels on
its other inputs (0, 1 and 2, or 0 and 2 on a binary pin) and each depth:

| depth | stages |
|---|---|
| 2 | ideal source, driver, driven cell |
| 3 | ideal source, driver, a second driver fed on the same input, driven cell |

Y and YN of one stage drive the pass pair of the next (for example A and AN). The driven cell's Y and YN
each load one axt_nti_1 input and 5 fF. Every chain runs in one ngspice deck with shared supplies, so
each corner and temperature is one ngspice process with one thread.

## Steps and reading

The driver's Y steps through 0 1 2 0 2 1 0, which holds every ordered change of level once. The ideal
edges take 0.1 ns. Each level is held 1 us and read 1 ns before the next edge, and again 500 ns earlier.

The hold leaves a wide margin. On the one-path cell at ss 25 C the slowest output (the 2 to 1 step
through the B path, three deep) was still 268 mV from VMID with a 20 ns hold and within 16 mV of its
level with a 50 ns hold, but moved by up to 211 mV over the second half of that hold. With 1 us every
output moved by less than 0.01 mV. These runs used a hand-edited copy of the first extracted cell with
the two series devices added, not the drawn cell.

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
| first axt_and2n_1 (main) | 52 | 54 | 54 | 54 |

The figures are chain_wrong from `python -m axtern.chain --corner tt|ss --temp 25|100` on the extracted
cells of main, 420 settled outputs a run. With B at 2 and the driver stepping from 0 to 1, the driven A
(the driver's Y) settled at 0.3944 V (tt 25 C), 0.4147 V (tt 100 C), 0.3198 V (ss 25 C) and 0.3412 V
(ss 100 C), and the driven Y at 0.1772 V at tt 25 C. The review's own ngspice runs gave 0.394 V and
0.320 V for the driven A, which checks the bench's deck and reading against a second simulation.
`signoff sim signoff/axtern.toml chain --corner tt --at temp=25` gave the same 52.

## Run time

One run of the bench over the first cell took 27 s at tt 25 C on one core, and 56 s through `signoff
sim` with its extraction of the two cells.
