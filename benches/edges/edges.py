import argparse
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import spice, tdpl  # noqa: E402

BUILD = ROOT / "build" / "edges"
EXTRACTED = ROOT / "build" / "extracted"
RAMP_NS = 0.08
START_NS = 1
STOP_NS = 40
LOAD_FF = 5
BAND = 0.1                      # an output has arrived once it stays within 10% of VDD of its level
WELLS = {"VPB": "VPWR", "VNB": "VGND"}

# POINTS
# ss runs at 25 C as well as 100 C, because a node pulled from VDD down to VMID is slowest cold (R13).
POINTS = {
    "tt": ("tt", 25, 1.8, 0.8048),
    "ss25": ("ss", 25, 1.6, 0.7369),
    "ss100": ("ss", 100, 1.6, 0.7369),
}


class EdgeError(Exception):
    pass


def volts(level, vdd, vmid):
    return (0.0, vmid, vdd)[level]


def dual_rail(levels, network):
    """The input levels with each complement pin at 2 minus its pair."""
    vector = dict(levels)
    for pin, level in levels.items():
        if pin in network.complements:
            vector[network.complements[pin]] = 2 - level
    return vector


def steps(cell):
    """(pin, start, end, side, moves) of every change of one input that moves an output.

    side holds the other inputs' levels and moves the (output, before, after) of each output that moves.
    """
    chosen = tdpl.cell(cell)
    network = chosen.network
    found = []
    for pin in chosen.inputs:
        others = [other for other in chosen.inputs if other != pin]
        for side_levels in itertools.product(range(3), repeat=len(others)):
            side = dict(zip(others, side_levels))
            for start, end in itertools.permutations(range(3), 2):
                before, after = dual_rail({**side, pin: start}, network), dual_rail({**side, pin: end}, network)
                old, new = tdpl.evaluate(network, before), tdpl.evaluate(network, after)
                moves = [(out, old[out], new[out]) for out in network.outputs if old[out] != new[out]]
                if moves:
                    found.append((pin, start, end, side, moves, before, after))
    return found


def subckt_ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", netlist, re.M | re.I)
    if match is None:
        raise EdgeError(f"the extracted netlist holds no .subckt {cell}")
    return [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


def deck(cell, ports, vdd, vmid):
    """Return the deck and, for each edge, (label, measure name, level after)."""
    lines = [f"axtern output edges of {cell}", ".include corner.spice", ".include cell.spice",
             ".include nti.spice", ".option gmin=1e-15 method=gear",
             "vpwr VPWR 0 {vdd}", "vmid VMID 0 {vmid}", "vgnd VGND 0 0"]
    measures, rows = [], []
    ramp = f"{START_NS}n {{}} {START_NS + RAMP_NS:g}n {{}}"
    for index, (pin, start, end, side, moves, before, after) in enumerate(steps(cell)):
        nodes = {"VPWR": "VPWR", "VMID": "VMID", "VGND": "VGND"}
        for name, level in before.items():
            nodes[name] = f"{name.lower()}{index}"
            v0, v1 = volts(level, vdd, vmid), volts(after[name], vdd, vmid)
            lines.append(f"v{name.lower()}{index} {nodes[name]} 0 pwl(0 {v0} {ramp.format(v0, v1)})")
        for out in tdpl.cell(cell).network.outputs:
            nodes[out] = f"{out.lower()}{index}"
            lines.append(f"xl{out.lower()}{index} {nodes[out]} VGND VMID VGND VPWR VPWR "
                         f"l{out.lower()}{index} axt_nti_1")
            lines.append(f"c{out.lower()}{index} {nodes[out]} 0 {LOAD_FF}f")
        try:
            nets = [nodes[WELLS.get(port, port)] for port in ports]
        except KeyError as error:
            raise EdgeError(f"{cell} has a port {error.args[0]} that the bench does not drive") from None
        lines.append(f"x{index} {' '.join(nets)} {cell}")
        held = "".join(f" {other}={level}" for other, level in side.items())
        for out, old, new in moves:
            # The output has arrived at its last crossing into the band on the side it comes from.
            edge = volts(new, vdd, vmid) + (BAND if old > new else -BAND) * vdd
            name = f"arrive_{index}_{out.lower()}"
            measures += [f"meas tran {name} when v({nodes[out]})={edge!r} cross=last",
                         f"meas tran final_{index}_{out.lower()} find v({nodes[out]}) at={STOP_NS}n"]
            rows.append((f"{out} {old}->{new}, {pin} {start}->{end}{held}", name, new))
    lines += [".control", f"tran 2p {STOP_NS}n 0 20p", *measures, ".endc", ".end", ""]
    return "\n".join(lines), rows


def run(cell, point):
    process, temp, vdd, vmid = POINTS[point]
    netlists = {name: EXTRACTED / f"{source}.spice" for name, source in (("cell.spice", cell),
                                                                        ("nti.spice", "axt_nti_1"))}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise EdgeError(f"{netlist} is missing; run make cells first")
    text, rows = deck(cell, subckt_ports(netlists["cell.spice"].read_text(), cell), vdd, vmid)
    folder = BUILD / cell / point
    folder.mkdir(parents=True, exist_ok=True)
    for name, netlist in netlists.items():
        (folder / name).write_text(netlist.read_text())
    source = folder / "edges.sp"
    source.write_text(text)
    figures = spice.run(source, folder, spice.header(process, temp, {"vdd": vdd, "vmid": vmid}))
    results = []
    for label, name, level in rows:
        final = figures[name.replace("arrive", "final")]
        settled = abs(final - volts(level, vdd, vmid)) <= BAND * vdd
        arrive = (figures[name] - (START_NS + RAMP_NS / 2) * 1e-9) * 1e9
        results.append((label, arrive if settled else None, final))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/edges/edges.py")
    parser.add_argument("cell")
    parser.add_argument("points", nargs="*", default=list(POINTS))
    args = parser.parse_args(argv)
    try:
        tdpl.cell(args.cell)
        unknown = [point for point in args.points if point not in POINTS]
        if unknown:
            raise EdgeError(f"unknown point {', '.join(unknown)}; known: {', '.join(POINTS)}")
        tables = {point: run(args.cell, point) for point in args.points}
    except (EdgeError, tdpl.EvaluationError, spice.SpiceError) as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1
    print(f"| edge | {' | '.join(args.points)} |")
    print("|---|" + "---|" * len(args.points))
    for index, (label, _, _) in enumerate(tables[args.points[0]]):
        cells = []
        for point in args.points:
            _, arrive, final = tables[point][index]
            cells.append(f"never ({final:.3f} V)" if arrive is None else f"{arrive:.2f}")
        print(f"| {label} | {' | '.join(cells)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
