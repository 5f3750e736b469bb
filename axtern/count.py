import argparse
import math
import os
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PASSIVE = ("c", "r")  # elements of a netlist that hold no transistor
DIODE = re.compile(r"^sky130_fd_pr__diode_\w+$", re.IGNORECASE)
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
MULTIPLIERS = ("m", "mult")


class CountError(Exception):
    pass


def logical_lines(text, source):
    """Return (line number, text) pairs with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CountError(f"{source}:{number}: continuation with nothing to continue")
            previous_number, previous = lines[-1]
            lines[-1] = (previous_number, f"{previous} {stripped[1:].strip()}")
            continue
        lines.append((number, stripped))
    return lines


def split_instance(tokens, source, number):
    """Split an instance line into (name, nodes, master, parameters)."""
    position = len(tokens)
    parameters = {}
    while position > 1 and "=" in tokens[position - 1]:
        match = PARAMETER.match(tokens[position - 1])
        if not match:
            raise CountError(f"{source}:{number}: garbled parameter {tokens[position - 1]!r}")
        parameters[match.group(1).lower()] = match.group(2)
        position -= 1
    if any("=" in token for token in tokens[:position]):
        raise CountError(f"{source}:{number}: parameter before the master name")
    if position < 3:
        raise CountError(f"{source}:{number}: instance {tokens[0]} has no nodes or no master")
    return tokens[0], tokens[1:position - 1], tokens[position - 1], parameters


def multiplier(parameters, source, number):
    value = 1
    for key in MULTIPLIERS + ("nf",):
        if key not in parameters:
            continue
        try:
            number_value = float(parameters[key])
        except ValueError:
            raise CountError(f"{source}:{number}: {key}={parameters[key]} is not a number") from None
        if not math.isfinite(number_value) or number_value < 1 or number_value != int(number_value):
            raise CountError(f"{source}:{number}: {key}={parameters[key]} is not a whole count")
        if key == "nf":
            # A folded device is drawn as m fingers in this library, so nf must stay 1.
            if number_value != 1:
                raise CountError(f"{source}:{number}: nf={parameters[key]}; give fingers as m")
            continue
        value *= int(number_value)
    return value


def read_netlist(text, source="netlist"):
    """Return {subcircuit name: [(line number, master, multiplier)]} for a SPICE netlist."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        head = tokens[0].lower()

        if head == ".subckt":
            if current is not None:
                raise CountError(f"{source}:{number}: .subckt inside .subckt {current}")
            if len(tokens) < 2:
                raise CountError(f"{source}:{number}: .subckt with no name")
            current = tokens[1]
            if current in subcircuits:
                raise CountError(f"{source}:{number}: subcircuit {current} is defined twice")
            subcircuits[current] = []
            continue
        if head == ".ends":
            if current is None:
                raise CountError(f"{source}:{number}: .ends with no .subckt")
            current = None
            continue
        if head == ".end":
            continue
        if head.startswith("."):
            raise CountError(f"{source}:{number}: unexpected statement {tokens[0]}")

        kind = head[0]
        if kind == "x":
            _, _, master, parameters = split_instance(tokens, source, number)
        elif kind == "m":
            _, nodes, master, parameters = split_instance(tokens, source, number)
            if len(nodes) != 4:
                raise CountError(f"{source}:{number}: MOSFET {tokens[0]} needs 4 nodes")
        elif kind in PASSIVE:
            if len(tokens) < 4:
                raise CountError(f"{source}:{number}: element {tokens[0]} is incomplete")
            continue
        else:
            raise CountError(f"{source}:{number}: unknown element {tokens[0]}")
        if current is None:
            raise CountError(f"{source}:{number}: instance {tokens[0]} outside a subcircuit")
        subcircuits[current].append((number, master, multiplier(parameters, source, number)))

    if current is not None:
        raise CountError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits


def count(subcircuits, cell, source="netlist", open_calls=()):
    """Transistors in ``cell``, following calls into subcircuits of the same netlist."""
    if cell not in subcircuits:
        raise CountError(f"{source}: no subcircuit {cell}")
    total = 0
    for number, master, times in subcircuits[cell]:
        if TRANSISTOR.match(master):
            total += times
        elif DIODE.match(master):
            continue
        elif master in subcircuits:
            if master in open_calls or master == cell:
                raise CountError(f"{source}:{number}: {master} calls itself")
            total += times * count(subcircuits, master, source, open_calls + (cell,))
        else:
            raise CountError(f"{source}:{number}: unknown device {master}")
    return total


def count_file(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path} does not exist")
    return count(read_netlist(path.read_text(), str(path)), cell, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.count")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path,
                        help="xschem netlist to read (default build/cells/CELL.spice)")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a sign-off bench: also count the extracted netlist in $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)

    netlist = args.netlist or Path("build/cells") / f"{args.cell}.spice"
    try:
        figures = {"transistors": count_file(netlist, args.cell)}
        if args.signoff:
            extracted = os.environ.get("SIGNOFF_NETLIST")
            if not extracted:
                raise CountError("not run by signoff: SIGNOFF_NETLIST is not set")
            figures["drawn_transistors"] = count_file(extracted, args.cell)
    except CountError as error:
        print(f"axtern.count: {args.cell}: {error}", file=sys.stderr)
        return 1
    if not args.signoff:
        print(f"{args.cell}: {netlist}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
