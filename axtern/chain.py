import argparse
import itertools
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from axtern import bench, levels, spice, tdpl, truth

ROOT = Path(__file__).resolve().parents[1]
LINKS = ROOT / "benches" / "chain" / "links.toml"
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "chain"

SEQUENCE = (0, 1, 2, 0, 2, 1, 0)    # every ordered change of level once
DEPTHS = (2, 3)
LOAD_CELL = "axt_nti_1"
LOAD_FF = truth.LOAD_FF
EDGE_NS = 0.1
DRIFT_LIMIT_MV = truth.DRIFT_LIMIT_MV
SIGNOFF_KEYS = bench.KEYS + ("SIGNOFF_CORNER",)

# Each level is held 1 us and read at its end. The review's closest chain used 134 mV of the 160 mV
# allowed at ss 25 C, and there the slowest step (2 to 1 through the B path, three deep) comes within
# 10% of VDD only after 20 to 50 ns. An output that moves more than 1 mV over the second half counts wrong.
HOLD_NS = 1000
WATCH_NS = HOLD_NS / 2
STEP_NS = 1
MAX_STEP_NS = 5


class ChainError(Exception):
    pass


# LINKS

@dataclass(frozen=True)
class Link:
    driver: str
    driven: str


def rail_output(name):
    """The first output of a dual-rail cell and its partner, as (true, complement)."""
    chosen = tdpl.cell(name)
    for output in chosen.network.outputs:
        if output in chosen.output_rails:
            return output, chosen.output_rails[output]
    raise ChainError(f"{name} has no dual-rail output pair")


def read_links(path=LINKS):
    """Driver and driven cells from the links file, checked against the evaluator's dual-rail cells."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ChainError(f"{path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ChainError(f"{path} does not parse: {error}") from None
    if set(data) != {"link"} or not isinstance(data["link"], list) or not data["link"]:
        raise ChainError(f"{path} must hold [[link]] tables and nothing else")

    dual_rail = tdpl.dual_rail_cells()
    links = []
    for number, entry in enumerate(data["link"], 1):
        if not isinstance(entry, dict) or set(entry) != {"driver", "driven"}:
            raise ChainError(f"{path}: link {number} needs exactly driver and driven")
        link = Link(entry["driver"], entry["driven"])
        for name in (link.driver, link.driven):
            if name not in dual_rail:
                raise ChainError(f"{path}: link {number}: {name!r} is not a dual-rail cell of the evaluator")
        if link in links:
            raise ChainError(f"{path}: link {number} repeats {link.driver} to {link.driven}")
        links.append(link)

    unlinked = [name for name in dual_rail if name not in {link.driven for link in links}]
    if unlinked:
        raise ChainError(f"{path}: no link drives {', '.join(unlinked)}")
    return links


# CASES

@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str                    # input fed from the stage before, or from the ideal source
    held: tuple                 # (pin, level) of the other inputs


@dataclass(frozen=True)
class Case:
    link: Link
    stages: tuple
    source: tuple               # ideal level on the first stage's pin at each step

    @property
    def label(self):
        last = self.stages[-1]
        held = "".join(f" {pin}={level}" for pin, level in last.held)
        return f"{self.link.driver} to {self.link.driven} on {last.pin}{held}, {len(self.stages)} deep"


def levels_of(cell_name, pin):
    return tdpl.BINARY_LEVELS if pin in tdpl.cell(cell_name).network.binary_pins else tdpl.LEVELS


def full_vector(cell_name, assignment):
    complements = tdpl.cell(cell_name).network.complements
    vector = {}
    for pin, level in assignment.items():
        vector[pin] = level
        if pin in complements:
            vector[complements[pin]] = 2 - level
    return vector


def follower(cell_name):
    """An input and held levels under which the cell's true output takes every level once.

    Passed inputs are tried first, so that a driver passes its input as it does in a real chain.
    """
    chosen = tdpl.cell(cell_name)
    output, _ = rail_output(cell_name)
    passed = tdpl.pass_inputs(cell_name)
    order = list(passed) + [pin for pin in chosen.inputs if pin not in passed]
    for pin in order:
        if levels_of(cell_name, pin) != tdpl.LEVELS:
            continue
        others = [other for other in chosen.inputs if other != pin]
        for held in itertools.product(*(levels_of(cell_name, other) for other in others)):
            mapping = {}
            for level in tdpl.LEVELS:
                vector = full_vector(cell_name, {pin: level, **dict(zip(others, held))})
                mapping[level] = tdpl.evaluate(chosen.network, vector)[output]
            if sorted(mapping.values()) == list(tdpl.LEVELS):
                return Stage(cell_name, pin, tuple(zip(others, held))), mapping
    raise ChainError(f"{cell_name}: no input gives its output {output} every level")


def cases(links):
    found = []
    for link in links:
        first, mapping = follower(link.driver)
        inverse = {out: level for level, out in mapping.items()}
        source = tuple(inverse[level] for level in SEQUENCE)
        driven = tdpl.cell(link.driven)
        for pin in tdpl.pass_inputs(link.driven):
            others = [other for other in driven.inputs if other != pin]
            for held in itertools.product(*(levels_of(link.driven, other) for other in others)):
                last = Stage(link.driven, pin, tuple(zip(others, held)))
                for depth in DEPTHS:
                    middle = (first,) * (depth - 2)
                    found.append(Case(link, (first, *middle, last), source))
    return found


def expected(case):
    """Levels of every stage's outputs at each step, as [step][stage] -> {output: level}."""
    steps = []
    for level in case.source:
        outputs = []
        for index, stage in enumerate(case.stages):
            if index:
                true_output, _ = rail_output(case.stages[index - 1].cell)
                level = outputs[-1][true_output]
            vector = full_vector(stage.cell, {stage.pin: level, **dict(stage.held)})
            outputs.append(tdpl.evaluate(tdpl.cell(stage.cell).network, vector))
        steps.append(outputs)
    return steps


# DECK

def net(case_index, stage_index, pin):
    return f"c{case_index}_s{stage_index}_{pin.lower()}"


def figure_name(kind, case_index, step, stage_index, pin):
    return f"{kind}_{case_index}_{step}_{stage_index}_{pin.lower()}"


def source_text(name, node, levels_by_step, vdd, vmid):
    points = []
    for step, level in enumerate(levels_by_step):
        value = truth.level_voltage(level, vdd, vmid)
        if step:
            points.append(f"{step * HOLD_NS:g}n {points[-1].split()[1]}")
            points.append(f"{step * HOLD_NS + EDGE_NS:g}n {value!r}")
        else:
            points.append(f"0 {value!r}")
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def deck(cases_to_run, ports, vdd, vmid, first=1):
    """The transient deck for cases_to_run, numbered from first, and the names of the figures it prints."""
    lines = ["axtern chain bench",
             ".include corner.spice",
             ".include cells.spice",
             ".option gmin=1e-15 method=gear",
             "",
             "* SUPPLIES",
             "vvpwr vpwr 0 {vdd}",
             "vvmid vmid 0 {vmid}",
             "vvgnd vgnd 0 0",
             ""]
    supplies = {"VPWR": "vpwr", "VMID": "vmid", "VGND": "vgnd", "VPB": "vpwr", "VNB": "vgnd"}
    level_nets = ("vgnd", "vmid", "vpwr")
    measures, expect = [], []

    for case_index, case in enumerate(cases_to_run, first):
        lines.append(f"* {case.label.upper()}")
        first = case.stages[0]
        complements = tdpl.cell(first.cell).network.complements
        lines.append(source_text(f"c{case_index}_in", net(case_index, 0, first.pin), case.source, vdd, vmid))
        if first.pin in complements:
            lines.append(source_text(f"c{case_index}_inn", net(case_index, 0, complements[first.pin]),
                                     [2 - level for level in case.source], vdd, vmid))

        for stage_index, stage in enumerate(case.stages, 1):
            cell = tdpl.cell(stage.cell)
            complements = cell.network.complements
            wiring = dict(supplies)
            for pin, level in stage.held:
                wiring[pin] = level_nets[level]
                if pin in complements:
                    wiring[complements[pin]] = level_nets[2 - level]
            if stage_index == 1:
                wiring[stage.pin] = net(case_index, 0, stage.pin)
                if stage.pin in complements:
                    wiring[complements[stage.pin]] = net(case_index, 0, complements[stage.pin])
            else:
                true_output, partner = rail_output(case.stages[stage_index - 2].cell)
                wiring[stage.pin] = net(case_index, stage_index - 1, true_output)
                if stage.pin in complements:
                    wiring[complements[stage.pin]] = net(case_index, stage_index - 1, partner)
            for output in cell.network.outputs:
                wiring[output] = net(case_index, stage_index, output)
            nets = [wiring[port] for port in ports[stage.cell]]
            lines.append(f"x{case_index}_{stage_index} {' '.join(nets)} {stage.cell}")

        last_index = len(case.stages)
        for output in tdpl.cell(case.stages[-1].cell).network.outputs:
            node = net(case_index, last_index, output)
            load_wiring = {**supplies, "A": node, "Y": f"{node}_nti"}
            lines.append(f"x{case_index}_{output.lower()}_load "
                         f"{' '.join(load_wiring[port] for port in ports[LOAD_CELL])} {LOAD_CELL}")
            lines.append(f"c{node} {node} 0 {LOAD_FF}f")
        lines.append("")

        for step in range(len(case.source)):
            end = (step + 1) * HOLD_NS - STEP_NS
            for stage_index, stage in enumerate(case.stages, 1):
                for output in tdpl.cell(stage.cell).network.outputs:
                    node = net(case_index, stage_index, output)
                    for kind, time in (("watch", end - WATCH_NS), ("end", end)):
                        name = figure_name(kind, case_index, step, stage_index, output)
                        measures.append(f"meas tran {name} find v({node}) at={time:g}n")
                        expect.append(name)

    stop = len(SEQUENCE) * HOLD_NS
    lines += [".control", f"tran {STEP_NS}n {stop}n 0 {MAX_STEP_NS}n", *measures, ".endc", ".end", ""]
    return "\n".join(lines), expect


# JUDGING

@dataclass(frozen=True)
class Reading:
    case: Case
    step: int
    stage: int                  # 1 for the first cell after the ideal source
    output: str
    level: int                  # evaluator
    voltage: float
    drift_mv: float

    def error_mv(self, vdd, vmid):
        return abs(self.voltage - truth.level_voltage(self.level, vdd, vmid)) * 1000

    def wrong(self, vdd, vmid):
        return truth.read_level(self.voltage, vdd, vmid) != self.level or self.drift_mv > DRIFT_LIMIT_MV

    def text(self, vdd, vmid):
        change = f"{SEQUENCE[self.step - 1]} to {SEQUENCE[self.step]}" if self.step else "start"
        read = truth.read_level(self.voltage, vdd, vmid)
        return (f"{self.case.label}, driver {change}: stage {self.stage} {self.output} "
                f"at {self.voltage:.4f} V "
                f"reads {'none' if read is None else read}, expected {self.level}, "
                f"drift {self.drift_mv:.2f} mV")


def readings(cases_to_run, figures, first=1):
    found = []
    for case_index, case in enumerate(cases_to_run, first):
        for step, outputs in enumerate(expected(case)):
            for stage_index, levels_by_output in enumerate(outputs, 1):
                for output, level in levels_by_output.items():
                    end = figures[figure_name("end", case_index, step, stage_index, output)]
                    watch = figures[figure_name("watch", case_index, step, stage_index, output)]
                    found.append(Reading(case, step, stage_index, output, level, end,
                                         abs(end - watch) * 1000))
    return found


def summary(found, vdd, vmid):
    if not found:
        raise ChainError("no chain outputs to judge")
    return {
        "chain_wrong": sum(1 for reading in found if reading.wrong(vdd, vmid)),
        "worst_error_mv": max(reading.error_mv(vdd, vmid) for reading in found),
    }


# RUNS

def cell_ports(netlist_text, source, names):
    ports = {}
    for name in names:
        found = spice.subckt_ports(netlist_text, name, source)
        network = tdpl.cell(name).network
        inputs = set(tdpl.pins_of(network)) - set(network.outputs)
        truth.check_ports(found, inputs, network.outputs, source)
        ports[name] = found
    return ports


def simulate(links, netlist, header, folder, vdd, vmid, ngspice="ngspice"):
    """Run the chains of each link in an ngspice process of its own, one link after the other; return
    the readings. Cases are numbered across the links, so every figure name is the same as in one deck."""
    cases_to_run = cases(links)
    names = sorted({stage.cell for case in cases_to_run for stage in case.stages} | {LOAD_CELL})
    netlist_text = bench.read_text(netlist)
    ports = cell_ports(netlist_text, str(netlist), names)

    # One deck of every chain ran past ngspice's 900 s at ss once mul3 joined, so each link gets its own.
    found = []
    first = 1
    for number, link in enumerate(links, 1):
        link_cases = [case for case in cases_to_run if case.link == link]
        if not link_cases:
            continue
        text, expect = deck(link_cases, ports, vdd, vmid, first)
        link_folder = folder / f"link{number}"
        run_folder = link_folder / "spice"
        run_folder.mkdir(parents=True, exist_ok=True)
        source = link_folder / "chain.sp"
        source.write_text(text)
        (run_folder / "cells.spice").write_text(netlist_text)
        figures = spice.run(source, run_folder, header, expect=expect, ngspice=ngspice)
        found += readings(link_cases, figures, first)
        first += len(link_cases)
    return found


def corner_setting(corner_name, temp):
    corner = levels.corner(corner_name)
    temp = corner.temp if temp is None else temp
    header = spice.header(corner.process, temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    folder = BUILD / f"{corner_name}_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    names = tdpl.dual_rail_cells() + [LOAD_CELL]
    parts = []
    for name in names:
        path = EXTRACTED / f"{name}.spice"
        if not path.is_file():
            raise ChainError(f"no extracted netlist {path}; run `signoff extract signoff/axtern.toml {name}`")
        parts.append(bench.read_text(path))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return netlist, header, folder, corner.vdd, corner.vmid


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.chain")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--corner", help="a corner of tech/levels.toml")
    mode.add_argument("--signoff", action="store_true",
                      help="run as a sign-off bench on the netlists and corner that signoff gives")
    parser.add_argument("--temp", type=float, help="with --corner: temperature in C (default: the corner's)")
    parser.add_argument("--links", type=Path, default=LINKS)
    args = parser.parse_args(argv)

    try:
        links = read_links(args.links)
        if args.signoff:
            setting = bench.signoff_setting(SIGNOFF_KEYS)
            netlist, header, vdd, vmid = setting.netlist, setting.header_text, setting.vdd, setting.vmid
            folder = setting.folder / "chain"
        else:
            netlist, header, folder, vdd, vmid = corner_setting(args.corner, args.temp)
        found = simulate(links, netlist, header, folder, vdd, vmid)
        figures = summary(found, vdd, vmid)
    except (ChainError, bench.BenchError, truth.TruthError, tdpl.EvaluationError, levels.LevelsError,
            spice.SpiceError, OSError, subprocess.TimeoutExpired) as error:
        print(f"axtern.chain: {error}", file=sys.stderr)
        return 1

    if not args.signoff:
        print(f"chain bench at {args.corner}: VDD {vdd:g} V, VMID {vmid:g} V, {len(found)} settled outputs")
        for reading in found:
            if reading.wrong(vdd, vmid):
                print(f"wrong: {reading.text(vdd, vmid)}")
        worst = max(found, key=lambda reading: reading.error_mv(vdd, vmid))
        print(f"worst: {worst.text(vdd, vmid)}")
    print(f"chain_wrong = {figures['chain_wrong']}")
    print(f"worst_error_mv = {figures['worst_error_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
