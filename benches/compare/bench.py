import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import edge, levels, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "compare"
BINARY_NETLIST = HERE / "mul3_binary_hd.v"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_LIBERTY = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
WAVEFORMS = "compare.txt"

RAMP_NS = 0.05                  # ideal input ramp, 0 to 100%
LOAD_FF = 5                     # on every output wire
PRESET_NS = 20
WINDOW_NS = 30
LEAK_NS = 1                     # static power is averaged over the last nanosecond before the step
MAX_STEP_NS = 0.01
PAIRS = ((0, 1), (1, 0), (1, 2), (2, 1), (0, 2), (2, 0))
INSTANCE = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(([^)]*)\)")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Change:
    pin: str                    # trit that moves, "a" or "b"
    start: int
    end: int
    side: int                   # level of the other trit

    def levels(self, moved):
        level = self.end if moved else self.start
        return (level, self.side) if self.pin == "a" else (self.side, level)

    @property
    def label(self):
        other = "b" if self.pin == "a" else "a"
        return f"{self.pin} {self.start}->{self.end} {other}={self.side}"


CHANGES = [Change(pin, start, end, side) for pin in ("a", "b") for side in range(3) for start, end in PAIRS]


# DESIGNS
# A design maps a vector of two trits to the voltage of each input wire and the level of each output wire.

class Binary:
    name = "binary"

    def __init__(self, netlist=BINARY_NETLIST):
        self.instances = read_verilog(netlist)
        self.inputs = ("a_0", "a_1", "b_0", "b_1")
        self.outputs = ("y_0", "y_1")
        self.supplies = ("vpwr",)

    @staticmethod
    def bits(level):
        return (1 if level == 1 else 0, 1 if level == 2 else 0)

    def input_volts(self, vector, vdd, vmid):
        a, b = vector
        bits = self.bits(a) + self.bits(b)
        return {wire: bit * vdd for wire, bit in zip(self.inputs, bits)}

    def output_volts(self, vector, vdd, vmid):
        product = vector[0] * vector[1] % 3
        return {wire: bit * vdd for wire, bit in zip(self.outputs, self.bits(product))}

    def cell_lines(self, suffix):
        lines = []
        supplies = {"VPWR": f"vpwr_{suffix}", "VPB": f"vpwr_{suffix}", "VGND": "0", "VNB": "0"}
        for cell, name, pins in self.instances:
            ports = [f"{pins[port]}_{suffix}" if port in pins else supplies[port] for port in kit_ports(cell)]
            lines.append(f"x{name}_{suffix} {' '.join(ports)} {cell}")
        return lines


class Ternary:
    name = "axt_mul3_1"

    def __init__(self, netlist):
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise CompareError(f"no netlist {self.netlist}")
        found = re.findall(r"^\.subckt\s+axt_mul3_1\s+(.*)$", self.netlist.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise CompareError(f"{self.netlist} has {len(found)} .subckt axt_mul3_1 lines, not one")
        self.ports = found[0].split()
        self.inputs = ("a", "an", "b", "bn")
        self.outputs = ("y", "yn")
        self.supplies = ("vpwr", "vmid")

    def input_volts(self, vector, vdd, vmid):
        volts = (0.0, vmid, vdd)
        a, b = vector
        return {"a": volts[a], "an": volts[2 - a], "b": volts[b], "bn": volts[2 - b]}

    def output_volts(self, vector, vdd, vmid):
        volts = (0.0, vmid, vdd)
        product = vector[0] * vector[1] % 3
        return {"y": volts[product], "yn": volts[2 - product]}

    def cell_lines(self, suffix):
        nets = {"VPWR": f"vpwr_{suffix}", "VPB": f"vpwr_{suffix}", "VMID": f"vmid_{suffix}", "VGND": "0",
                "VNB": "0"}
        ports = [nets.get(port, f"{port.lower()}_{suffix}") for port in self.ports]
        return [f"xmul3_{suffix} {' '.join(ports)} axt_mul3_1"]


def kit_ports(cell):
    text = kit_spice().read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise CompareError(f"the kit's SPICE has no {cell}")
    return match.group(1).split()


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    return Path(root) / KIT / "spice" / "sky130_fd_sc_hd.spice"


def read_verilog(path):
    """Cell instances of a flat structural netlist as (cell, name, {port: net}); bus bits become net_bit."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no netlist {path}")
    text = path.read_text()
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {}
        for port, net in CONNECTION.findall(body):
            net = net.strip()
            bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
            if not bit and not re.fullmatch(r"\w+", net):
                raise CompareError(f"{path}: {name}.{port} connects to {net!r}, which is no net or bit")
            pins[port] = f"{bit.group(1)}_{bit.group(2)}" if bit else net
        instances.append((cell, name.lstrip("\\_") or name, pins))
    if not instances:
        raise CompareError(f"{path} holds no sky130_fd_sc_hd instance")
    return instances


def kit_area(instances, corner_name):
    """Sum of the cells' Liberty areas."""
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT / "lib" / KIT_LIBERTY[corner_name]
    if not path.is_file():
        raise CompareError(f"no kit Liberty {path}")
    text = path.read_text()
    total = 0.0
    for cell, _, _ in instances:
        match = re.search(rf'cell \("{re.escape(cell)}"\)\s*{{.*?area\s*:\s*([0-9.]+)', text, re.DOTALL)
        if not match:
            raise CompareError(f"{path} gives no area for {cell}")
        total += float(match.group(1))
    return total


# DECK

def deck(design, corner_text, vdd, vmid):
    step = PRESET_NS * 1e-9
    ramp = RAMP_NS * 1e-9
    lines = ["axtern comparison bench of mod-3 multipliers", ".include corner.spice"]
    if isinstance(design, Binary):
        lines.append(f".include {kit_spice()}")
    else:
        lines.append(".include cell.spice")
    lines.append(".option gmin=1e-15 method=gear")
    probes = []
    for index, change in enumerate(CHANGES):
        before = design.input_volts(change.levels(False), vdd, vmid)
        after = design.input_volts(change.levels(True), vdd, vmid)
        lines.append(f"vvpwr_{index} vpwr_{index} 0 {vdd!r}")
        probes += [f"v(vpwr_{index})", f"i(vvpwr_{index})"]
        if "vmid" in design.supplies:
            lines.append(f"vvmid_{index} vmid_{index} 0 {vmid!r}")
            probes += [f"i(vvmid_{index})"]
        for wire in design.inputs:
            first, last = before[wire], after[wire]
            source = f"pwl(0 {first!r} {step!r} {first!r} {step + ramp!r} {last!r})" if first != last else f"{first!r}"
            lines.append(f"v{wire}_{index} {wire}_{index} 0 {source}")
            probes += [f"v({wire}_{index})", f"i(v{wire}_{index})"]
        for wire in design.outputs:
            lines.append(f"c{wire}_{index} {wire}_{index} 0 {LOAD_FF}f")
            probes.append(f"v({wire}_{index})")
        lines += design.cell_lines(index)
    stop = (PRESET_NS + WINDOW_NS) * 1e-9
    lines += [".control", f"tran {MAX_STEP_NS * 1e-9!r} {stop!r} 0 {MAX_STEP_NS * 1e-9!r}",
              "set wr_vecnames", "set wr_singlescale", f"wrdata {WAVEFORMS} {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def power(columns, design, index):
    """Power delivered by every source of one copy, supplies and input drivers, sample by sample."""
    total = [0.0] * len(columns["time"])
    terms = [(f"v(vpwr_{index})", f"i(vvpwr_{index})")]
    for wire in design.inputs:
        terms.append((f"v({wire}_{index})", f"i(v{wire}_{index})"))
    for volts, amps in terms:
        for k, (v, i) in enumerate(zip(columns[volts], columns[amps])):
            total[k] -= v * i
    if "vmid" in design.supplies:
        for k, i in enumerate(columns[f"i(vvmid_{index})"]):
            total[k] -= design.vmid * i
    return total


def average(times, values, start, end):
    area = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], end)
        if right > left:
            area += 0.5 * (values[k - 1] + values[k]) * (right - left)
    return area / (end - start)


def measure(path, design, vdd, vmid):
    """Per change: the latest output midpoint crossing after the input midpoint (s), the energy (J),
    and the static power before the step (W)."""
    columns = edge.read_waveforms(path)
    times = columns["time"]
    step = PRESET_NS * 1e-9
    stop = times[-1]
    results = []
    for index, change in enumerate(CHANGES):
        moving = {wire: (design.input_volts(change.levels(False), vdd, vmid)[wire],
                         design.input_volts(change.levels(True), vdd, vmid)[wire]) for wire in design.inputs}
        wire, (first, last) = next((wire, pair) for wire, pair in moving.items() if pair[0] != pair[1])
        for name in (f"v({wire}_{index})",):
            if name not in columns:
                raise CompareError(f"{path} has no column {name}")
        launch = edge.crossing(times, columns[f"v({wire}_{index})"], (first + last) / 2, rising=last > first)
        if launch is None:
            raise CompareError(f"{change.label}: input never crosses its midpoint")
        delay = None
        for output in design.outputs:
            before = design.output_volts(change.levels(False), vdd, vmid)[output]
            after = design.output_volts(change.levels(True), vdd, vmid)[output]
            if before == after:
                continue
            values = columns[f"v({output}_{index})"]
            if abs(values[-1] - after) > levels.DEVIATION * vdd:
                raise CompareError(f"{change.label}: {output} ends at {values[-1]:.3f} V, not near {after:.3f} V")
            middle = (before + after) / 2
            arrival = None
            for k in range(len(times) - 1, 0, -1):
                if times[k] < launch:
                    break
                if (values[k - 1] - middle) * (values[k] - middle) <= 0 and values[k - 1] != values[k]:
                    fraction = (middle - values[k - 1]) / (values[k] - values[k - 1])
                    arrival = times[k - 1] + fraction * (times[k] - times[k - 1])
                    break
            if arrival is None:
                raise CompareError(f"{change.label}: {output} never crosses {middle:.3f} V after the step")
            delay = max(delay or 0.0, arrival - launch)
        drawn = power(columns, design, index)
        static = average(times, drawn, step - LEAK_NS * 1e-9, step)
        settled = average(times, drawn, stop - LEAK_NS * 1e-9, stop)
        energy = average(times, drawn, step, stop) * (stop - step) - settled * (stop - step)
        results.append({"change": change, "delay": delay, "energy": energy, "static": static})
    return results


def summary(results):
    """Worst delay with its change, mean energy per change, and mean and worst static power over states."""
    timed = [result for result in results if result["delay"] is not None]
    if not timed:
        raise CompareError("no change moved an output")
    slowest = max(timed, key=lambda result: result["delay"])
    states = {}
    for result in results:
        states.setdefault(result["change"].levels(False), result["static"])
    return {
        "worst_delay_ns": slowest["delay"] * 1e9,
        "worst_change": slowest["change"].label,
        "energy_fj": sum(result["energy"] for result in results) / len(results) * 1e15,
        "leakage_nw": sum(states.values()) / len(states) * 1e9,
        "leakage_worst_nw": max(states.values()) * 1e9,
    }


def run(design, corner_name, folder):
    corner = levels.corner(corner_name)
    design.vmid = corner.vmid
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "compare.sp"
    source.write_text(deck(design, header, corner.vdd, corner.vmid))
    run_folder = folder / "spice"
    run_folder.mkdir(exist_ok=True)
    (run_folder / WAVEFORMS).unlink(missing_ok=True)
    if isinstance(design, Ternary):
        (run_folder / "cell.spice").write_text(design.netlist.read_text())
    spice.run(source, run_folder, header)
    return summary(measure(run_folder / WAVEFORMS, design, corner.vdd, corner.vmid))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/compare/bench.py")
    parser.add_argument("design", choices=("binary", "mul3"))
    parser.add_argument("--corner", required=True, help="tt or ss")
    parser.add_argument("--netlist", type=Path, help="axt_mul3_1 netlist (default build/extracted/axt_mul3_1.spice)")
    args = parser.parse_args(argv)
    try:
        if args.design == "binary":
            design = Binary()
        else:
            design = Ternary(args.netlist or ROOT / "build" / "extracted" / "axt_mul3_1.spice")
        result = run(design, args.corner, BUILD / args.design / args.corner)
        if isinstance(design, Binary):
            result["area_um2"] = kit_area(design.instances, args.corner)
    except (CompareError, levels.LevelsError, spice.SpiceError, edge.EdgeError, OSError, KeyError) as error:
        print(f"bench.py: {args.design} at {args.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
