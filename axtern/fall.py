import argparse
import itertools
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from axtern import bench, edge, levels, spice, tdpl

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "fall"
WAVEFORMS = "fall.txt"

DEVIATION = levels.DEVIATION    # the band around VMID that a falling output must enter and keep
RAMP_NS = 0.08
PRESET_NS = 40                  # inputs held at the first vector so the literals settle
WINDOW_NS = 60                  # time after the step in which the output must settle
MAX_STEP_NS = 0.025
LOAD_FF = 5
LEVEL_PAIRS = ((0, 1), (1, 0), (1, 2), (2, 1), (0, 2), (2, 0))
SUPPLIES = ("VPWR", "VMID", "VGND")
WELLS = {"VPB": "VPWR", "VNB": "VGND"}


class FallError(Exception):
    pass


@dataclass(frozen=True)
class Fall:
    pin: str
    start: int
    end: int
    side: tuple                 # (pin, level) of the inputs held still
    output: str

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.output} for {self.pin} {self.start}->{self.end} {side}".rstrip()


# STEPS

def falls(cell_name):
    """Every single-input step of a cell after which an output goes from level 2 to level 1."""
    cell = tdpl.cell(cell_name)
    network = cell.network
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for side_levels in itertools.product(tdpl.LEVELS, repeat=len(others)):
            side = tuple(zip(others, side_levels))
            for start, end in LEVEL_PAIRS:
                before = tdpl.evaluate(network, drive(network, {pin: start, **dict(side)}))
                after = tdpl.evaluate(network, drive(network, {pin: end, **dict(side)}))
                for output in network.outputs:
                    if before[output] == 2 and after[output] == 1:
                        found.append(Fall(pin, start, end, side, output))
    return found


def drive(network, levels_by_pin):
    """Input levels with each complement pin at 2 - level."""
    driven = dict(levels_by_pin)
    for pin, level in levels_by_pin.items():
        if pin in network.complements:
            driven[network.complements[pin]] = 2 - level
    return driven


# MEASUREMENT

def settle_time(times, output, launch, vmid, vdd, where="step"):
    """Return the time from ``launch`` until ``output`` last enters VMID +- 10% of VDD.

    The output must lie near level 2 at the launch and inside the band at the end of the run.
    """
    band = DEVIATION * vdd
    if not times or times[-1] <= launch:
        raise FallError(f"{where}: the run ends before the input step")
    first = next(index for index, t in enumerate(times) if t >= launch)
    if abs(output[first] - vdd) > band:
        raise FallError(f"{where}: output is at {output[first]:.3f} V at the step, not at level 2")
    if abs(output[-1] - vmid) > band:
        raise FallError(f"{where}: output ends at {output[-1]:.3f} V, outside {vmid:.3f} +- {band:.3f} V "
                        f"{(times[-1] - launch) * 1e9:.0f} ns after the step")
    last_outside = max(index for index in range(first, len(times)) if abs(output[index] - vmid) > band)
    before, after = output[last_outside], output[last_outside + 1]
    boundary = vmid + band if before > vmid else vmid - band
    fraction = (boundary - before) / (after - before)
    entry = times[last_outside] + fraction * (times[last_outside + 1] - times[last_outside])
    return entry - launch


def measure(path, steps, vdd, vmid):
    """Return the settling time in ns of each step from the bench's waveform file."""
    columns = edge.read_waveforms(path)
    times = columns["time"]
    results = []
    for index, step in enumerate(steps):
        source, output = f"v(in_{index})", f"v(out_{index})"
        for column in (source, output):
            if column not in columns:
                raise FallError(f"{path} has no column {column}")
        start, end = (level_voltage(level, vdd, vmid) for level in (step.start, step.end))
        launch = edge.crossing(times, columns[source], (start + end) / 2, rising=end > start)
        if launch is None:
            raise FallError(f"{step.label}: input never crosses its midpoint")
        results.append(settle_time(times, columns[output], launch, vmid, vdd, step.label) * 1e9)
    return results


def level_voltage(level, vdd, vmid):
    return (0.0, vmid, vdd)[level]


# DECK

def cell_ports(netlist, cell):
    text = Path(netlist).read_text()
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FallError(f"{netlist} has {len(found)} .subckt {cell} lines, not one")
    return [port for port in found[0].split() if "=" not in port]


def deck(cell, ports, steps, vdd, vmid):
    """One copy of the cell a step, on shared supplies, each output into an NTI and 5 fF."""
    network = tdpl.cell(cell).network
    expected = set(drive(network, dict.fromkeys(tdpl.cell(cell).inputs, 0))) | set(network.outputs)
    signals = [port for port in ports if port not in SUPPLIES and port not in WELLS]
    if sorted(signals) != sorted(expected):
        raise FallError(f"{cell} has ports {' '.join(ports)}, which do not match the evaluator's pins")

    step_at = PRESET_NS * 1e-9
    lines = [f"axtern fall-to-VMID bench of {cell}", ".include corner.spice", ".include cell.spice",
             edge.reference_subcircuits(), ".option gmin=1e-15 method=gear",
             "vvpwr vpwr 0 {vdd}", "vvmid vmid 0 {vmid}", ""]
    for index, step in enumerate(steps):
        levels_by_pin = drive(network, {step.pin: step.start, **dict(step.side)})
        after = drive(network, {step.pin: step.end, **dict(step.side)})
        nets = {"VPWR": "vpwr", "VMID": "vmid", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
        for pin, level in levels_by_pin.items():
            net = f"{pin.lower()}_{index}"
            nets[pin] = net
            first, last = level_voltage(level, vdd, vmid), level_voltage(after[pin], vdd, vmid)
            if first == last:
                lines.append(f"v{net} {net} 0 {first!r}")
            else:
                lines.append(f"v{net} {net} 0 pwl(0 {first!r} {step_at!r} {first!r} "
                             f"{step_at + RAMP_NS * 1e-9!r} {last!r})")
        for output in network.outputs:
            net = f"{output.lower()}_{index}"
            nets[output] = net
            lines.append(f"x{net}_load {net} {net}_nti vpwr 0 nti")
            lines.append(f"c{net} {net} 0 {LOAD_FF}f")
        lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {cell}")
        lines.append(f"ein_{index} in_{index} 0 {nets[step.pin]} 0 1")
        lines.append(f"eout_{index} out_{index} 0 {nets[step.output]} 0 1")
        lines.append("")
    probes = " ".join(f"v(in_{index}) v(out_{index})" for index in range(len(steps)))
    stop = (PRESET_NS + WINDOW_NS) * 1e-9
    lines += [".control", f"tran {MAX_STEP_NS * 1e-9!r} {stop!r} 0 {MAX_STEP_NS * 1e-9!r}",
              "set wr_vecnames", "set wr_singlescale", f"wrdata {WAVEFORMS} {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(cell, netlist, header, folder, vdd, vmid):
    """Run the bench of ``cell`` on ``netlist``; return its steps and their times in ns."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise FallError(f"no netlist {netlist}")
    steps = falls(cell)
    if not steps:
        raise FallError(f"{cell} has no output step from level 2 to level 1")
    text = deck(cell, cell_ports(netlist, cell), steps, vdd, vmid)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "fall.sp"
    source.write_text(text)
    run_folder = folder / "spice"
    run_folder.mkdir(exist_ok=True)
    (run_folder / WAVEFORMS).unlink(missing_ok=True)
    shutil.copyfile(netlist, run_folder / "cell.spice")
    spice.run(source, run_folder, header)
    return steps, measure(run_folder / WAVEFORMS, steps, vdd, vmid)


def figures(times):
    """The slowest step and the number of steps, as the bench prints them."""
    if not times:
        raise FallError("no step was measured")
    return {"fall_to_1_ns": max(times), "fall_steps": len(times)}


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.fall")
    parser.add_argument("cell")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--corner", help="a corner of tech/levels.toml")
    mode.add_argument("--signoff", action="store_true",
                      help="run as a sign-off bench on the netlist and corner that signoff gives")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--vmid", type=float, help="VMID in V, in place of the corner's")
    parser.add_argument("--netlist", type=Path, help="netlist in place of build/extracted/CELL.spice")
    args = parser.parse_args(argv)

    try:
        if args.signoff:
            setting = bench.signoff_setting(bench.KEYS)
            netlist, header, folder = setting.netlist, setting.header_text, setting.folder / f"fall_{args.cell}"
            vdd, vmid = setting.vdd, setting.vmid
        else:
            corner = levels.corner(args.corner)
            temp = corner.temp if args.temp is None else args.temp
            vdd, vmid = corner.vdd, corner.vmid if args.vmid is None else args.vmid
            header = spice.header(corner.process, temp, {"vdd": vdd, "vmid": vmid})
            netlist = args.netlist or EXTRACTED / f"{args.cell}.spice"
            folder = BUILD / args.cell / f"{args.corner}_{temp:g}"
        steps, times = simulate(args.cell, netlist, header, folder, vdd, vmid)
        result = figures(times)
    except (FallError, tdpl.EvaluationError, bench.BenchError, levels.LevelsError, spice.SpiceError,
            edge.EdgeError, OSError) as error:
        print(f"axtern.fall: {args.cell}: {error}", file=sys.stderr)
        return 1

    if not args.signoff:
        print(f"{args.cell}: VDD {vdd:g} V, VMID {vmid:g} V, netlist {netlist}")
        print("| output and step | to VMID +- 10% (ns) |")
        print("|---|---|")
        for step, time in zip(steps, times):
            print(f"| {step.label} | {time:.3f} |")
    print(f"fall_to_1_ns = {result['fall_to_1_ns']:.4g}")
    print(f"fall_steps = {result['fall_steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
