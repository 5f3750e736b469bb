import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axtern import bench, levels, margin, spice, tdpl

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "truth"

DEVIATION = levels.DEVIATION    # share of VDD that a settled output may stray from its level
SETTLE_NS = 1000
DRIFT_NS = 500                  # an output must hold still over the second half of the run
DRIFT_LIMIT_MV = 1.0
START_LIMIT = 0.05              # share of VDD within which the imposed start must be seen at t = 0
LOAD_FF = 5
VERILOG_STEP_NS = 100
VERILOG_LEVELS = {"0": 0, "x": 1, "1": 2}
VERILOG_VALUES = {0: "1'b0", 1: "1'bx", 2: "1'b1"}

SIGNOFF_KEYS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_VMID", "SIGNOFF_CORNER")


class TruthError(Exception):
    pass


# LEVELS

def level_voltage(level, vdd, vmid):
    return (0.0, vmid, vdd)[level]


def read_level(voltage, vdd, vmid):
    """Return the level nearest to ``voltage``, or None when it lies more than
    10% of VDD from every level."""
    nearest = min(range(3), key=lambda level: abs(voltage - level_voltage(level, vdd, vmid)))
    if abs(voltage - level_voltage(nearest, vdd, vmid)) > DEVIATION * vdd + 1e-12:
        return None
    return nearest


def swing_error_pct(voltage, level, vdd, vmid):
    """Distance of ``voltage`` from ``level`` in percent of VDD."""
    return abs(voltage - level_voltage(level, vdd, vmid)) / vdd * 100


def starts(expected):
    """Return the two start states of a vector: every output at each of the
    two levels other than its target, so level 1 is entered from 0 and from 2."""
    return [{pin: (level + shift) % 3 for pin, level in expected.items()} for shift in (1, 2)]


# NETLIST PORTS

def check_ports(ports, inputs, outputs, source="netlist"):
    signals = [p for p in ports if p not in levels.SUPPLIES and p not in levels.WELLS]
    missing_supplies = [s for s in levels.SUPPLIES if s not in ports]
    if missing_supplies:
        raise TruthError(f"{source}: no supply port {', '.join(missing_supplies)}")
    expected = set(inputs) | set(outputs)
    extra = [p for p in signals if p not in expected]
    absent = sorted(expected - set(signals))
    if extra or absent:
        raise TruthError(f"{source}: ports {ports} do not match the evaluator's pins "
                         f"(unknown {extra}, missing {absent})")


# REFERENCE

def reference(cell, table=None):
    """Return the evaluator's truth table of ``cell``, or ``table`` in its place,
    with the input and output pins, after checking that every vector names them alike."""
    if table is None:
        table = tdpl.truth_table(cell)
    if not table:
        raise TruthError(f"the evaluator gives no vectors for {cell}")
    inputs = list(table[0][0])
    outputs = list(table[0][1])
    if not outputs:
        raise TruthError(f"the evaluator gives {cell} no outputs")
    for vector, expected in table:
        if list(vector) != inputs or list(expected) != outputs:
            raise TruthError(f"the evaluator's vectors of {cell} do not all name the same pins")
        for level in (*vector.values(), *expected.values()):
            if level not in (0, 1, 2):
                raise TruthError(f"the evaluator gives {cell} a level {level!r}")
    return table, inputs, outputs


# VERILOG

def verilog_testbench(cell, table, inputs, outputs):
    lines = ["`timescale 1ns/1ps", "module axtern_truth_tb;"]
    lines += [f"  reg {pin};" for pin in inputs]
    lines += [f"  wire {pin};" for pin in outputs]
    connections = ", ".join(f".{pin}({pin})" for pin in (*inputs, *outputs))
    lines.append(f"  {cell} dut ({connections});")
    lines.append("  initial begin")
    shown = " ".join(f"{pin}=%b" for pin in outputs)
    values = ", ".join(outputs)
    for index, (vector, _) in enumerate(table):
        for pin in inputs:
            lines.append(f"    {pin} = {VERILOG_VALUES[vector[pin]]};")
        lines.append(f"    #{VERILOG_STEP_NS} $display(\"axtern_truth {index} {shown}\", {values});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def read_verilog_output(text, count, outputs):
    """Return a list of {pin: level or None} from the testbench's lines."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("axtern_truth "):
            continue
        words = line.split()
        try:
            index = int(words[1])
        except (IndexError, ValueError):
            raise TruthError(f"unreadable Verilog line: {line.strip()}") from None
        values = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if index in results or sorted(values) != sorted(outputs) or len(words) != 2 + len(outputs):
            raise TruthError(f"unreadable Verilog line: {line.strip()}")
        results[index] = {pin: VERILOG_LEVELS.get(values[pin].lower()) for pin in outputs}
    if sorted(results) != list(range(count)):
        raise TruthError(f"the Verilog run printed {len(results)} of {count} vectors")
    return [results[index] for index in range(count)]


def run_verilog(cell, model, table, inputs, outputs, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TruthError(f"{tool} is not on PATH")
    if not model.is_file():
        raise TruthError(f"no Verilog model {model}")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "truth_tb.v"
    bench.write_text(verilog_testbench(cell, table, inputs, outputs))
    image = folder / "truth_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(model)],
                                 capture_output=True, text=True, timeout=120)
    (folder / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        first = (compile_run.stderr or compile_run.stdout).strip().splitlines()
        raise TruthError(f"iverilog failed on {model}: {first[0] if first else 'no message'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120,
                         cwd=folder)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TruthError(f"vvp exited with status {run.returncode}; see {folder / 'vvp.log'}")
    return read_verilog_output(run.stdout, len(table), outputs)


# SPICE DECK

def node(pin, index):
    return f"{pin.lower()}_{index}"


def figure_name(kind, index, pin):
    return f"{kind}_{index}_{pin.lower()}"


def deck(cell, ports, table, inputs, outputs, vdd, vmid):
    """Return the transient deck: one copy of the cell for each vector and start,
    with its own supplies, and the names of the figures it prints."""
    lines = [f"axtern truth bench of {cell}",
             ".include corner.spice",
             ".include cell.spice",
             # Gear integration, because trapezoidal ringing on the supply caps
             # shows as nanoamps of false static current.
             ".option gmin=1e-15 method=gear",
             ""]
    measures = []
    expect = []
    index = 0
    for number, (vector, expected) in enumerate(table):
        for start in starts(expected):
            index += 1
            lines.append(f"* vector {number}, run {index}")
            for supply, value in (("VPWR", "{vdd}"), ("VMID", "{vmid}"), ("VGND", "0")):
                lines.append(f"v{node(supply, index)} {node(supply, index)} 0 {value}")
            # Inputs are wired to the supply of their level, so a current that a pass device
            # draws through an input counts with that supply.
            wiring = {**levels.WELLS, **{pin: levels.SUPPLIES[vector[pin]] for pin in inputs}}
            nets = [node(wiring.get(port, port), index) for port in ports]
            lines.append(f"x{index} {' '.join(nets)} {cell}")
            for pin in outputs:
                lines.append(f"c{node(pin, index)} {node(pin, index)} 0 {LOAD_FF}f")
                lines.append(f".ic v({node(pin, index)})="
                             f"{level_voltage(start[pin], vdd, vmid)!r}")
                for kind, time in (("start", 0), ("early", SETTLE_NS - DRIFT_NS), ("end", SETTLE_NS)):
                    name = figure_name(kind, index, pin)
                    measures.append(f"meas tran {name} find v({node(pin, index)}) at={time}n")
                    expect.append(name)
            for supply in levels.SUPPLIES:
                name = figure_name("i", index, supply)
                measures.append(f"meas tran {name} find i(v{node(supply, index)}) at={SETTLE_NS}n")
                expect.append(name)
            lines.append("")
    lines += [".control", f"tran 0.5n {SETTLE_NS}n", *measures, ".endc", ".end", ""]
    return "\n".join(lines), expect


@dataclass
class Run:
    start: dict                 # pin -> level imposed at t = 0
    voltages: dict              # pin -> settled voltage
    drift_mv: dict              # pin -> change over the last DRIFT_NS
    currents: dict              # supply -> current at the end, A
    read: dict = field(default_factory=dict)


@dataclass
class Vector:
    inputs: dict
    expected: dict              # evaluator
    verilog: dict
    runs: list

    def swing_error_pct(self, vdd, vmid):
        return max(swing_error_pct(run.voltages[pin], self.expected[pin], vdd, vmid)
                   for run in self.runs for pin in self.expected)

    def static_ua(self):
        return max(abs(current) for run in self.runs for current in run.currents.values()) * 1e6

    def problems(self, vdd, vmid):
        """Return why the vector is wrong, or an empty list."""
        found = []
        if self.verilog != self.expected:
            found.append("Verilog differs from the evaluator")
        for run in self.runs:
            for pin, level in self.expected.items():
                read = read_level(run.voltages[pin], vdd, vmid)
                if read != level:
                    found.append(f"{pin} from {run.start[pin]} reads {read}")
                if run.drift_mv[pin] > DRIFT_LIMIT_MV:
                    found.append(f"{pin} from {run.start[pin]} not settled")
        return found


def collect(figures, table, outputs, vdd, vmid, verilog):
    """Turn the deck's figures into Vectors, checking that each start was imposed."""
    vectors = []
    index = 0
    for number, (vector, expected) in enumerate(table):
        runs = []
        for start in starts(expected):
            index += 1
            voltages, drift = {}, {}
            for pin in outputs:
                begin = figures[figure_name("start", index, pin)]
                if abs(begin - level_voltage(start[pin], vdd, vmid)) > START_LIMIT * vdd:
                    raise TruthError(f"run {index}: {pin} started at {begin:.4f} V, not at level "
                                     f"{start[pin]}")
                voltages[pin] = figures[figure_name("end", index, pin)]
                drift[pin] = abs(voltages[pin] - figures[figure_name("early", index, pin)]) * 1000
            currents = {s: figures[figure_name("i", index, s)] for s in levels.SUPPLIES}
            runs.append(Run(start, voltages, drift, currents,
                            {pin: read_level(v, vdd, vmid) for pin, v in voltages.items()}))
        vectors.append(Vector(dict(vector), dict(expected), dict(verilog[number]), runs))
    return vectors


def summary(vectors, vdd, vmid):
    """Return vectors_wrong, swing_err_pct and static_ua over ``vectors``."""
    if not vectors:
        raise TruthError("no vectors to judge")
    return {
        "vectors_wrong": sum(1 for v in vectors if v.problems(vdd, vmid)),
        "swing_err_pct": max(v.swing_error_pct(vdd, vmid) for v in vectors),
        "static_ua": max(v.static_ua() for v in vectors),
    }


# RUNS

def simulate(cell, netlist, header, folder, vdd, vmid, ngspice="ngspice", table=None):
    """Run the truth deck of ``cell`` and return its Vectors."""
    table, inputs, outputs = reference(cell, table)
    if not netlist.is_file():
        raise TruthError(f"no extracted netlist {netlist}; run `signoff extract "
                         f"signoff/axtern.toml {cell}`")
    ports = spice.subckt_ports(netlist.read_text(), cell, str(netlist))
    check_ports(ports, inputs, outputs, str(netlist))
    verilog = run_verilog(cell, CELLS / cell / f"{cell}.v", table, inputs, outputs,
                          folder / "verilog")

    text, expect = deck(cell, ports, table, inputs, outputs, vdd, vmid)
    run_folder = folder / "spice"
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, run_folder / "cell.spice")
    source = folder / "truth.sp"
    source.write_text(text)
    figures = spice.run(source, run_folder, header, expect=expect, ngspice=ngspice)
    return collect(figures, table, outputs, vdd, vmid, verilog)


def signoff_setting():
    """Return netlist, header text, folder, VDD and VMID of a sign-off run."""
    try:
        setting = bench.signoff_setting(SIGNOFF_KEYS)
    except bench.BenchError as error:
        raise TruthError(str(error)) from None
    return setting.netlist, setting.header_text, setting.folder, setting.vdd, setting.vmid


def corner_setting(cell, corner_name):
    """Return netlist, header text, folder, VDD and VMID of a command-line run."""
    corner = levels.corner(corner_name)
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    netlist = EXTRACTED / f"{cell}.spice"
    return netlist, header, BUILD / cell / corner_name, corner.vdd, corner.vmid


# REPORT

def levels_text(levels_by_pin):
    return " ".join("-" if level is None else str(level) for level in levels_by_pin.values())


def table_text(vectors, outputs, vdd, vmid):
    pins = " ".join(outputs)
    lines = [f"| vector | start {pins} | settled {pins} (V) | read | evaluator | Verilog "
             f"| static (uA) | result |",
             "|---|---|---|---|---|---|---|---|"]
    for vector in vectors:
        inputs = " ".join(f"{pin}={level}" for pin, level in vector.inputs.items()) or "none"
        problems = vector.problems(vdd, vmid)
        for run in vector.runs:
            settled = " ".join(f"{run.voltages[pin]:.4f}" for pin in outputs)
            current = max(abs(c) for c in run.currents.values()) * 1e6
            lines.append(f"| {inputs} | {levels_text(run.start)} | {settled} "
                         f"| {levels_text(run.read)} | {levels_text(vector.expected)} "
                         f"| {levels_text(vector.verilog)} | {current:.4g} "
                         f"| {'wrong' if problems else 'right'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.truth")
    parser.add_argument("cell")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--corner", help="a corner of tech/levels.toml")
    mode.add_argument("--signoff", action="store_true",
                      help="run as a sign-off bench on the netlist and corner that signoff gives")
    args = parser.parse_args(argv)

    try:
        if args.signoff:
            netlist, header, folder, vdd, vmid = signoff_setting()
            folder = folder / f"truth_{args.cell}"
        else:
            netlist, header, folder, vdd, vmid = corner_setting(args.cell, args.corner)
        vectors = simulate(args.cell, netlist, header, folder, vdd, vmid)
        figures = summary(vectors, vdd, vmid)
        if args.cell in margin.LITERALS:
            figures["margin_mv"] = margin.switching_margins(args.cell, netlist.read_text(), header, folder,
                                                            vdd, vmid, source=netlist)["margin_mv"]
    except (TruthError, tdpl.EvaluationError, levels.LevelsError, spice.SpiceError, margin.MarginBenchError,
            OSError, subprocess.TimeoutExpired) as error:
        print(f"axtern.truth: {args.cell}: {error}", file=sys.stderr)
        return 1

    if not args.signoff:
        outputs = list(vectors[0].expected)
        print(f"{args.cell} at {args.corner}: VDD {vdd:g} V, VMID {vmid:g} V")
        print(table_text(vectors, outputs, vdd, vmid))
        for vector in vectors:
            for problem in vector.problems(vdd, vmid):
                print(f"wrong: {' '.join(f'{p}={l}' for p, l in vector.inputs.items())}: {problem}")
    print(f"vectors_wrong = {figures['vectors_wrong']}")
    for name in ("swing_err_pct", "static_ua", "margin_mv"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
