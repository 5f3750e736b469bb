# axtern

axtern is a ternary double pass-transistor (TDPL) standard-cell library for sky130A, with its own
physical-only cells, and an 8-lane ternary mod-3 scaling macro built from it. A trit is carried on three
supplies:

| level | supply | Verilog |
|---|---|---|
| 0 | VGND | 1'b0 |
| 1 | VMID, a mid supply | 1'bx |
| 2 | VPWR | 1'b1 |

Verilog models compare levels with `===`. VDD and VMID per corner come from the project's own DC sweeps
and live in tech/levels.toml (doc/levels.md gives each figure with the run that made it). The cells sit in
sky130_fd_sc_hd rows (unithd site, 2.72 um) and carry VMID on a met2 strap through the row centre
(doc/template.md).

## Set-up

The machine needs the sky130A PDK under `$PDK_ROOT`, Magic, netgen, xschem, ngspice, KLayout, Icarus
Verilog, OpenROAD-flow-scripts and `signoff`. The Makefile makes its own Python venv in build/venv.

    make cells     # rebuilds every cell from source
    make test      # runs the tests

## Commands

| command | what it does | state |
|---|---|---|
| `make cells CORNERS="tt ss"` | netlists each cell's xschem schematic, draws it with Magic, writes GDS and LEF, and writes the sign-off corners | built without characterisation, so no Liberty yet |
| `python -m axtern.tile --lanes 8 --spares 2 --out build/axt8` | writes the macro's .mag, LEF and Verilog | not built yet |
| `python -m axtern.truth axt_mul3_1 --corner ss` | prints the extracted truth table beside the reference | not built yet |
| `python -m axtern.leak build/axt8 --park 0 --temp 85` | reports sleep current per supply | not built yet |
| `make block` | OpenROAD place and route of the lane netlist | not built yet |
| `python -m axtern.levels sweep` | study S1: DC sweeps of the literals, writes tech/levels.toml | built |
| `python -m axtern.margin axt_nti_1 --signoff` | switching point and margins of an extracted literal, run by sign-off as a bench | built for axt_nti_1 |

After a change to a layout or to tech/levels.toml, `make commit-views` copies the rebuilt LEF files into
lef/ and the sign-off corners into signoff/axtern.corners.toml, where they are committed. Sign-off's
rebuilt check holds the committed copies equal to the ones just built.

## Cells

| cell | function | sites | state |
|---|---|---|---|
| axt_tap_1 | well and substrate tap | 1 | drawn checks pass |
| axt_nti_1 | negative ternary inverter, 0 1 2 to 2 0 0 | 7 | drawn checks and sign-off logic pass |
| axt_tiem_1 | VMID tie, TM at level 1 | 1 | drawn checks pass |

Every cell, figure, command and check not built or met yet is listed in signoff/pending.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine, which this project needs and does
not contain. It is configured in signoff/axtern.toml, which includes the locked signoff/axtern.limits.toml
and the generated signoff/axtern.corners.toml.

    signoff run signoff/axtern.toml

Its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means that it is not. CI
(.ci/run) installs what it uses, rebuilds every cell, runs `make test` and then `signoff run` whole, and
fails when sign-off fails.
