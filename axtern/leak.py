import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from axtern import bench, lane, levels, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "leak"
MACRO = "axt8"
NETLIST_NAME = f"{MACRO}.spice"

LEVELS = (0, 1, 2)
SUPPLIES = ("VPWR", "VMID", "VGND")     # in the order reported
# Bench sources, each named for the macro ports it drives. Every lane takes the same X, because the lanes
# are alike and share only K, so the worst of eight lanes is the worst of one.
SOURCES = ("k", "kn", "x", "xn", "park", "parkn", "sleep", "sleepn")
PORT_SOURCE = re.compile(r"^(K|KN|X|XN|PARK|PARKN|SLEEP|SLEEPN)(\[\d+\])?$")
OUTPUT_PORT = re.compile(r"^(Y|YN)\[(\d+)\]$")
PARK_PORTS = ("PARK", "PARKN")
PARK_LIMIT_NA = 100             # a park source carrying more is joined to something inside the macro
KCL_LIMIT_NA = 0.01             # the three supplies' currents must add up to zero
SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VMID")
INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)


class LeakError(Exception):
    pass


# NETLIST

def subckts(text):
    """Names of the subcircuits a netlist defines."""
    return {line.split()[1] for line in text.splitlines()
            if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"}


def instances(text, cell):
    """(name, nets, master) of every subcircuit instance inside ``.subckt cell``, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, inside = [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and INSTANCE.match(line):
            nets = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nets[:-1], nets[-1]))
    return found


def leaf_text(master, leaves, folder=EXTRACTED):
    """Netlist text of a leaf master: from ``leaves`` when named there, else its extraction."""
    path = Path(leaves.get(master, Path(folder) / f"{master}.spice"))
    try:
        text = bench.read_text(path)
    except bench.BenchError as error:
        raise LeakError(f"no netlist of {master}: {error}") from None
    if master not in subckts(text):
        raise LeakError(f"{path} holds no .subckt {master}")
    return path, text


def check_park_ports(text, ports, leaf_ports):
    """Refuse a macro whose PARK or PARKN is not a port, or whose park cells take P/PN from elsewhere."""
    missing = [port for port in PARK_PORTS if port not in ports]
    if missing:
        raise LeakError(f"{MACRO} has no port {' or '.join(missing)}, so its park level is tied inside")
    for name, nets, master in instances(text, MACRO):
        if master != "axt_park_1" or master not in leaf_ports:
            continue
        pins = dict(zip(leaf_ports[master], nets))
        for pin, port in (("P", "PARK"), ("PN", "PARKN")):
            if pins.get(pin) != port:
                raise LeakError(f"{name}: {pin} is on {pins.get(pin)}, not on the port {port}, so the park "
                                f"level is tied inside")


def assemble(macro_text, leaves, folder=EXTRACTED):
    """Return the macro's netlist with every leaf it places, its ports and where each leaf came from."""
    defined = subckts(macro_text)
    if MACRO not in defined:
        raise LeakError(f"the macro netlist holds no .subckt {MACRO}")
    ports = spice.subckt_ports(macro_text, MACRO, "the macro netlist")
    parts, sources, leaf_ports = [macro_text], {}, {}
    for _, _, master in instances(macro_text, MACRO):
        if master in defined or master in sources:
            continue
        path, text = leaf_text(master, leaves, folder)
        parts.append(text)
        sources[master] = path
        leaf_ports[master] = spice.subckt_ports(text, master, str(path))
    check_park_ports(macro_text, ports, leaf_ports)
    return "\n".join(parts), ports, sources


def port_nodes(ports, per_lane=False):
    """Bench node of every macro port, each lane's X/XN on a node of its own when ``per_lane`` is set;
    refuses a port the bench cannot drive or read."""
    nodes = []
    for port in ports:
        source = PORT_SOURCE.match(port)
        output = OUTPUT_PORT.match(port)
        if port in SUPPLIES:
            nodes.append(port.lower())
        elif port in levels.WELLS:
            nodes.append(levels.WELLS[port].lower())
        elif source and per_lane and source.group(2):
            nodes.append(f"{source.group(1).lower()}_{source.group(2)[1:-1]}")
        elif source:
            nodes.append(source.group(1).lower())
        elif output:
            nodes.append(f"{output.group(1).lower()}_{output.group(2)}")
        else:
            raise LeakError(f"{MACRO} port {port} is neither a supply, an input nor an output of the lanes")
    shared = [source for source in SOURCES if not (per_lane and source in ("x", "xn"))]
    for needed in ("vpwr", "vmid", "vgnd", *shared):
        if needed not in nodes:
            raise LeakError(f"{MACRO} has no port for {needed.upper()}")
    return nodes


# POINTS

@dataclass(frozen=True)
class Point:
    sleep: bool
    park: int
    x: int
    k: int

    @property
    def name(self):
        return f"{'s' if self.sleep else 'a'}{self.park}_{self.x}_{self.k}"

    def source_levels(self):
        """Level of each bench source."""
        sleep = 2 if self.sleep else 0
        return {"k": self.k, "kn": 2 - self.k, "x": self.x, "xn": 2 - self.x, "park": self.park,
                "parkn": 2 - self.park, "sleep": sleep, "sleepn": 2 - sleep}


def points(parks=LEVELS):
    return [Point(sleep, park, x, k) for sleep in (True, False) for park in parks
            for x in LEVELS for k in LEVELS]


def deck(ports, vdd, vmid, run_points):
    """Return the DC deck over ``run_points`` and the names of the figures it prints."""
    volts = (0.0, vmid, vdd)
    lines = [f"axtern leak bench of {MACRO}",
             ".include corner.spice",
             ".include macro.spice",
             ".option gmin=1e-15",
             "",
             f"vvpwr vpwr 0 {vdd!r}",
             f"vvmid vmid 0 {vmid!r}",
             "vvgnd vgnd 0 0"]
    lines += [f"v{source} {source} 0 0" for source in SOURCES]
    lines.append(f"xmacro {' '.join(port_nodes(ports))} {MACRO}")
    steps = []
    for point in run_points:
        alters = {source: volts[level] for source, level in point.source_levels().items()}
        probes = {f"i_{point.name}_{source}": f"i(v{source})" for source in ("vpwr", "vmid", "vgnd", *SOURCES)}
        steps.append((alters, probes))
    return operating_points(lines, steps)


def operating_points(lines, steps):
    """Close a deck with one DC operating point a step; each step is (volts by source, {figure: expression}).
    Returns the deck's text and the names of the figures it prints."""
    lines = [*lines, "", ".control"]
    expect = []
    for alters, probes in steps:
        lines += [f"alter v{source} dc = {volts!r}" for source, volts in alters.items()]
        lines.append("op")
        lines += [f"let {name} = {expression}" for name, expression in probes.items()]
        lines.append(f"print {' '.join(probes)}")
        expect += list(probes)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expect


# CURRENTS

def supply_currents(figures, point):
    """Current drawn from each supply in A, an input source counting with the supply of its level."""
    drawn = {supply: -figures[f"i_{point.name}_{supply.lower()}"] for supply in SUPPLIES}
    for source, level in point.source_levels().items():
        drawn[levels.SUPPLIES[level]] -= figures[f"i_{point.name}_{source}"]
    return drawn


def power(currents, vdd, vmid):
    """Sum over the supplies of voltage times the magnitude of the current, in W."""
    volts = {"VPWR": vdd, "VMID": vmid, "VGND": 0.0}
    return sum(volts[supply] * abs(current) for supply, current in currents.items())


@dataclass
class Result:
    point: Point
    currents: dict              # supply -> A drawn
    power: float                # W


def judge(figures, run_points, vdd, vmid):
    """Results of every point, refusing a park port that carries current or currents that do not add up."""
    results = []
    for point in run_points:
        for port in ("park", "parkn"):
            current = abs(figures[f"i_{point.name}_{port}"]) * 1e9
            if current > PARK_LIMIT_NA:
                raise LeakError(f"{port.upper()} draws {current:.4g} nA at {describe(point)}, so the park level "
                                f"is tied inside the macro")
        currents = supply_currents(figures, point)
        residue = abs(sum(currents.values())) * 1e9
        if not math.isfinite(residue) or residue > KCL_LIMIT_NA:
            raise LeakError(f"the supply currents at {describe(point)} add up to {residue:.4g} nA, not zero")
        results.append(Result(point, currents, power(currents, vdd, vmid)))
    return results


def worst(results, sleep, park):
    """The result of greatest power over X and K at one park level and state."""
    chosen = [result for result in results if result.point.sleep == sleep and result.point.park == park]
    if not chosen:
        raise LeakError(f"no {'sleep' if sleep else 'awake'} result at park level {park}")
    return max(chosen, key=lambda result: result.power)


def summary(results, default=lane.DEFAULT_PARK):
    """Figures of the leak bench: worst sleep and awake power per park level, and the default's excess."""
    figures = {}
    sleep_power = {}
    for park in LEVELS:
        sleep = worst(results, True, park)
        awake = worst(results, False, park)
        sleep_power[park] = sleep.power
        figures[f"sleep_p{park}_nw"] = sleep.power * 1e9
        for supply in SUPPLIES:
            figures[f"sleep_p{park}_{supply.lower()}_na"] = sleep.currents[supply] * 1e9
        figures[f"awake_p{park}_nw"] = awake.power * 1e9
    if default not in sleep_power:
        raise LeakError(f"default park level {default!r} is not one of {LEVELS}")
    lowest = min(sleep_power, key=sleep_power.get)
    figures["default_park"] = default
    figures["lowest_park"] = lowest
    figures["default_minus_lowest_nw"] = (sleep_power[default] - sleep_power[lowest]) * 1e9
    return figures


def describe(point):
    return f"{'sleep' if point.sleep else 'awake'}, park {point.park}, X {point.x}, K {point.k}"


# RUNS

def simulate(macro_text, leaves, header, folder, vdd, vmid, run_points, extracted=EXTRACTED,
             ngspice="ngspice"):
    text, ports, sources = assemble(macro_text, leaves, extracted)
    bench.check_supplies(vdd, vmid)
    figures = run_deck(text, *deck(ports, vdd, vmid, run_points), folder, header, ngspice)
    return judge(figures, run_points, vdd, vmid), sources


def run_deck(macro_text, source_deck, expect, folder, header, ngspice="ngspice"):
    """Run a deck over the assembled macro netlist in ``folder`` and return its figures."""
    run_folder = Path(folder) / "spice"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "macro.spice").write_text(macro_text)
    deck_path = Path(folder) / "deck.sp"
    deck_path.write_text(source_deck)
    return spice.run(deck_path, run_folder, header, expect=expect, ngspice=ngspice)


def read_macro(folder):
    path = Path(folder) / NETLIST_NAME
    try:
        return bench.read_text(path)
    except bench.BenchError as error:
        raise LeakError(f"no macro netlist: {error}; run `python -m axtern.tile --out {folder}`") from None


def signoff_netlist(macro_text, leaves):
    """The macro's text once sign-off extracts the macro itself; until then, its netlist stands as a leaf."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return macro_text
    text = bench.read_text(path)
    defined = subckts(text)
    if MACRO in defined:
        return text
    if len(defined) != 1:
        raise LeakError(f"{path} defines {len(defined)} subcircuits, not one leaf cell")
    leaves[defined.pop()] = Path(path)
    return macro_text


def leaf_option(text):
    cell, equals, path = text.partition("=")
    if not equals or not cell or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL=NETLIST")
    return cell, Path(path)


def table_text(results):
    lines = ["| state | X | K | VPWR (nA) | VMID (nA) | VGND (nA) | power (nW) |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        currents = " | ".join(f"{result.currents[supply] * 1e9:.4g}" for supply in SUPPLIES)
        lines.append(f"| {'sleep' if result.point.sleep else 'awake'} | {result.point.x} | {result.point.k} "
                     f"| {currents} | {result.power * 1e9:.4g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = bench.OneLineParser(prog="python -m axtern.leak")
    parser.add_argument("macro", type=Path, help=f"folder of the tiler's {NETLIST_NAME}")
    parser.add_argument("--leaf", type=leaf_option, action="append", default=[],
                        help="CELL=NETLIST in place of build/extracted/CELL.spice")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--park", type=int, choices=LEVELS)
    mode.add_argument("--signoff", action="store_true",
                      help="every park level, as a sign-off bench at the corner that signoff gives")
    parser.add_argument("--temp", type=float, help="degrees C, with --park")
    parser.add_argument("--corner", default="tt", help="a corner of tech/levels.toml, with --park")
    args = parser.parse_args(argv)
    if args.park is not None and args.temp is None:
        parser.error("--park needs --temp")
    leaves = dict(args.leaf)

    try:
        macro_text = read_macro(args.macro)
        if args.signoff:
            setting = bench.signoff_setting(SIGNOFF_KEYS)
            macro_text = signoff_netlist(macro_text, leaves)
            header, folder, vdd, vmid = setting.header_text, setting.folder / "leak", setting.vdd, setting.vmid
            run_points = points()
        else:
            corner = levels.corner(args.corner)
            vdd, vmid = corner.vdd, corner.vmid
            header = spice.header(corner.process, args.temp, {"vdd": vdd, "vmid": vmid})
            folder = BUILD / f"{args.corner}_{args.temp:g}C_park{args.park}"
            run_points = points((args.park,))
        results, sources = simulate(macro_text, leaves, header, folder, vdd, vmid, run_points)
        figures = summary(results) if args.signoff else None
    except (LeakError, bench.BenchError, levels.LevelsError, spice.SpiceError, OSError) as error:
        print(f"axtern.leak: {error}", file=sys.stderr)
        return 1

    if figures is not None:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    print(f"{MACRO} at {args.corner}, {args.temp:g} C, park level {args.park}: VDD {vdd:g} V, VMID {vmid:g} V")
    for master, path in sources.items():
        print(f"{master}: {path}")
    print(table_text(results))
    sleep = worst(results, True, args.park)
    print(f"worst sleep over X and K: {describe(sleep.point)}")
    for supply in SUPPLIES:
        print(f"{supply.lower()}_na = {sleep.currents[supply] * 1e9:.6g}")
    print(f"sleep_nw = {sleep.power * 1e9:.6g}")
    same = next(result for result in results if result.point == replace(sleep.point, sleep=False))
    print(f"awake_same_inputs_nw = {same.power * 1e9:.6g}")
    print(f"awake_nw = {worst(results, False, args.park).power * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
