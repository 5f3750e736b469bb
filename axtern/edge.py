import argparse
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from axtern import bench, levels, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pti" / "edge.sp"
WAVEFORMS = "edge.txt"
STOP_NS = 2000
DEVIATION = levels.DEVIATION
RATIO_LIMIT = 2.0               # PTI edge against the dual-rail literal's, the pti_fall_to_1_ratio row

INVERTER = (levels.Device(levels.PFET_HVT, 0.42, 0.15), levels.Device(levels.NFET, 0.42, 0.15))
CELL_PORTS = ("A", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y")
SIGNOFF_KEYS = bench.KEYS


class EdgeError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    name: str                   # figure printed, in ns
    source: str                 # input column of edge.txt
    output: str
    start: str                  # level names, see levels_of
    end: str
    output_rises: bool = True


STEPS = (
    Step("vmid_ns", "v(a_mid)", "v(y_mid)", "vdd", "vmid"),
    Step("vmid_high_ns", "v(a_high)", "v(y_high)", "vdd", "vmid_high"),
    Step("ref_vmid_ns", "v(an_mid)", "v(yref_mid)", "vgnd", "vmid"),
    Step("ref_vmid_low_ns", "v(an_low)", "v(yref_low)", "vgnd", "vmid_low"),
    Step("rise_ns", "v(a_rise)", "v(y_rise)", "vgnd", "vdd", output_rises=False),
)

# each PTI step and the reference step it is held against
PAIRS = (("vmid_ns", "ref_vmid_ns"), ("vmid_high_ns", "ref_vmid_low_ns"))


def levels_of(vdd, vmid):
    return {"vgnd": 0.0, "vdd": vdd, "vmid": vmid,
            "vmid_high": vmid + DEVIATION * vdd, "vmid_low": vmid - DEVIATION * vdd}


# WAVEFORM READER

def read_waveforms(path):
    """Return the columns of an ngspice wrdata file (one time column, vector names on
    the first line) as lists by name. A missing, empty, ragged or non-numeric file,
    or one whose time runs backwards, raises EdgeError."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise EdgeError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise EdgeError(f"{path} line 1 is not a wrdata header: {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise EdgeError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise EdgeError(f"{path} line {number} does not parse: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise EdgeError(f"{path} line {number} is not finite: {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise EdgeError(f"{path} holds fewer than two time points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise EdgeError(f"{path}: time runs backwards")
    return columns


def crossing(times, values, level, rising, after=0.0):
    """Return the first time at or after ``after`` at which ``values`` crosses
    ``level`` in the given sense, by linear interpolation, or None."""
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def step_delay(times, source, output, start, end, vdd, where="step", output_rises=True):
    """Return the delay in seconds from the input midpoint to the output's
    crossing of VDD/2. An output that starts on the wrong side of VDD/2, or
    that never crosses it after the input midpoint, raises EdgeError."""
    half = vdd / 2
    if (output[0] >= half) if output_rises else (output[0] <= half):
        side = "under" if output_rises else "over"
        raise EdgeError(f"{where}: output starts at {output[0]:.3f} V, not {side} {half:.3f} V")
    midpoint = (start + end) / 2
    launch = crossing(times, source, midpoint, rising=end > start)
    if launch is None:
        raise EdgeError(f"{where}: input never crosses its midpoint {midpoint:.3f} V")
    arrival = crossing(times, output, half, rising=output_rises, after=launch)
    if arrival is None:
        after = [output[index] for index, t in enumerate(times) if t >= launch]
        reached = max(after) if output_rises else min(after)
        raise EdgeError(f"{where}: output never crosses {half:.3f} V within "
                        f"{(times[-1] - launch) * 1e9:.0f} ns of the input midpoint "
                        f"(it reaches {reached:.3f} V)")
    return arrival - launch


def step_delays(path, vdd, vmid):
    """Return the delays in ns of the steps of an edge.sp waveform file that cross,
    and the messages of those that do not. A file that cannot be read raises."""
    columns = read_waveforms(path)
    level = levels_of(vdd, vmid)
    result, errors = {}, {}
    for step in STEPS:
        for column in (step.source, step.output):
            if column not in columns:
                raise EdgeError(f"{path} has no column {column}")
        try:
            seconds = step_delay(columns["time"], columns[step.source], columns[step.output],
                                 level[step.start], level[step.end], vdd, step.name,
                                 step.output_rises)
        except EdgeError as error:
            errors[step.name] = str(error)
            continue
        result[step.name] = seconds * 1e9
    return result, errors


def delays(path, vdd, vmid):
    """Return every step's delay in ns, raising EdgeError for the first step that fails."""
    result, errors = step_delays(path, vdd, vmid)
    if errors:
        raise EdgeError(next(iter(errors.values())))
    return result


def figures(step_delays):
    """Add the worst PTI step and the worst ratio to the dual-rail literal."""
    result = dict(step_delays)
    result["fall_to_1_ns"] = max(step_delays[pti] for pti, _ in PAIRS)
    ratios = []
    for pti, reference in PAIRS:
        if step_delays[reference] <= 0:
            raise EdgeError(f"{reference} = {step_delays[reference]} ns is not a delay")
        ratios.append(step_delays[pti] / step_delays[reference])
    result["worst_ratio"] = max(ratios)
    return result


# DECK

def subcircuit(name, up, down):
    return "\n".join([
        f".subckt {name} a y vpwr vgnd",
        f"xup y a vpwr vpwr {up.model} w={up.w:g} l={up.l:g} m={up.fingers}",
        f"xdown y a vgnd vgnd {down.model} w={down.w:g} l={down.l:g} m={down.fingers}",
        ".ends",
    ])


def reference_subcircuits(levels_file=levels.LEVELS_FILE):
    """The project's NTI from the levels file and the minimum inverter, as nti and inv."""
    nti = levels.literals(levels_file)["nti"]
    return subcircuit("nti", nti.up, nti.down) + "\n" + subcircuit("inv", *INVERTER) + "\n"


def cell_wrapper(netlist, cell):
    """Return a dut subcircuit around the cell of an extracted netlist, joined by port name."""
    ports = spice.subckt_ports(Path(netlist).read_text(), cell, str(netlist))
    if sorted(port.upper() for port in ports) != sorted(CELL_PORTS):
        raise EdgeError(f"{cell} has ports {' '.join(ports)}, not {' '.join(CELL_PORTS)}")
    local = {port: port.lower() for port in CELL_PORTS}
    pins = " ".join(local[port.upper()] for port in ports)
    return (".include cell.spice\n"
            f".subckt dut {' '.join(local[port] for port in CELL_PORTS)}\n"
            f"x1 {pins} {cell}\n.ends\n")


def simulate(corner_text, dut_text, folder, vdd, vmid, levels_file=levels.LEVELS_FILE):
    """Simulate edge.sp with a corner header and a dut subcircuit; return step_delays()."""
    level = levels_of(vdd, vmid)
    extra = {"vmid_high": level["vmid_high"], "vmid_low": level["vmid_low"], "tstop": STOP_NS * 1e-9}
    lines = [f".param {name} = {value!r}" for name, value in extra.items()]
    header = corner_text.rstrip("\n") + "\n" + "\n".join(lines) + "\n" \
        + reference_subcircuits(levels_file) + dut_text
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVEFORMS).unlink(missing_ok=True)
    spice.run(DECK, folder, header)
    return step_delays(folder / WAVEFORMS, vdd, vmid)


def run(corner_text, dut_text, folder, vdd, vmid, levels_file=levels.LEVELS_FILE):
    """Return figures() of one simulation, raising EdgeError for the first step that fails."""
    result, errors = simulate(corner_text, dut_text, folder, vdd, vmid, levels_file)
    if errors:
        raise EdgeError(next(iter(errors.values())))
    return figures(result)


# SIGN-OFF BENCH

def signoff_environment():
    try:
        setting = bench.signoff_setting(SIGNOFF_KEYS)
    except bench.BenchError as error:
        raise EdgeError(str(error)) from None
    return setting.netlist, setting.header, setting.folder, setting.vdd, setting.vmid


def measure(cell, netlist, header, folder, vdd, vmid):
    for path in (netlist, header):
        if not path.is_file():
            raise EdgeError(f"{path} does not exist")
    wrapper = cell_wrapper(netlist, cell)
    run_folder = folder / f"edge_{cell}"
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, run_folder / "cell.spice")
    return simulate(header.read_text(), wrapper, run_folder, vdd, vmid)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.edge")
    parser.add_argument("cell")
    parser.add_argument("--signoff", action="store_true", required=True,
                        help="run as a sign-off bench on the netlist and corner that signoff gives")
    args = parser.parse_args(argv)

    try:
        netlist, header, folder, vdd, vmid = signoff_environment()
        result, errors = measure(args.cell, netlist, header, folder, vdd, vmid)
        if not errors:
            result = figures(result)
    except (EdgeError, levels.LevelsError, spice.SpiceError, OSError) as error:
        print(f"axtern.edge: {args.cell}: {error}", file=sys.stderr)
        return 1

    # Steps that crossed are printed even when another failed, so the report shows them.
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    if errors:
        print(f"axtern.edge: {args.cell}: {next(iter(errors.values()))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
