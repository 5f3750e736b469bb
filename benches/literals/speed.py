import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import characterise, count, fall, levels, spice, truth  # noqa: E402

BUILD = ROOT / "build" / "literals"
PINS = ("A", "AN", "B", "BN")
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
BUFFER = ((PFET, "VPWR", "VPB", 0.9), (NFET, "VGND", "VNB", 0.42))   # as the literal inverters
GRID = ([0.05], [0.005])        # 50 ps input slew, 5 fF load
SWEEP_STOP_V = 1.0
DEVICE = re.compile(r"^(X[MB]\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
SETTING = re.compile(r"(\w+)=(\S+)")

# Each variant changes only the literal stages. "drawn" is the schematic as it stands.
VARIANTS = {
    "drawn": {"buffer": False, "pull_up_l": None, "pull_down_m": None},
    "buffered": {"buffer": True, "pull_up_l": None, "pull_down_m": None},
    "buffered_short": {"buffer": True, "pull_up_l": 1, "pull_down_m": 4},
}


class StudyError(Exception):
    pass


# NETLIST VARIANTS

def devices(text):
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, body, model, rest = match.groups()
            found.append({"name": name, "drain": drain, "gate": gate, "source": source, "body": body,
                          "model": model, "settings": dict(SETTING.findall(rest)), "line": line})
    return found


def device_line(device):
    settings = " ".join(f"{key}={value}" for key, value in device["settings"].items())
    return (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['body']} "
            f"{device['model']} {settings}")


def variant_netlist(text, variant):
    """Rewrite the literal stages of a cell netlist: stages whose gate is an input pin, and
    the inverters that they drive."""
    if variant not in VARIANTS:
        raise StudyError(f"unknown variant {variant!r}; known: {', '.join(VARIANTS)}")
    change = VARIANTS[variant]
    found = devices(text)
    stages = [device for device in found if device["gate"] in PINS]
    literals = sorted({device["drain"] for device in stages})
    if not stages or len(stages) != 2 * len(literals):
        raise StudyError(f"expected a pull-up and a pull-down for each literal, found {len(stages)} "
                         f"devices on {len(literals)} literals")
    # An inverter is a pfet from VPWR and an nfet from VGND with one gate and one drain.
    inverters = []
    for literal in literals:
        for drain in sorted({device["drain"] for device in found if device["gate"] == literal}):
            pair = [device for device in found if device["gate"] == literal and device["drain"] == drain]
            if sorted((device["model"], device["source"]) for device in pair) == sorted([(PFET, "VPWR"), (NFET, "VGND")]):
                inverters += pair
    if len(inverters) != len(stages):
        raise StudyError(f"expected one inverter for each literal, found {len(inverters)} devices")

    weak = {literal: f"w_{literal}" for literal in literals}
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        device = next(device for device in found if device["line"] == line)
        if device in stages:
            if change["pull_up_l"] is not None and device["model"] == PFET:
                device["settings"]["L"] = f"{change['pull_up_l']:g}"
            if change["pull_down_m"] is not None and device["model"] == NFET:
                device["settings"]["m"] = str(change["pull_down_m"])
            if change["buffer"]:
                device["drain"] = weak[device["drain"]]
        elif device in inverters and change["buffer"]:
            device["gate"] = weak[device["gate"]]
        lines.append(device_line(device))
    if change["buffer"]:
        # Each literal is taken again after the inverter, so the weak node drives that inverter only.
        added = []
        for literal in literals:
            inverse = next(device["drain"] for device in inverters if device["gate"] == weak[literal])
            for model, rail, body, width in BUFFER:
                added.append(f"XB{literal}_{rail.lower()} {literal} {inverse} {rail} {body} {model} "
                             f"L=0.15 W={width:g} nf=1 m=1")
        end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
        lines[end:end] = added
    return "\n".join(lines) + "\n"


def gate_area(text):
    """Sum of W x L x m over every device, in um2."""
    return sum(float(device["settings"]["W"]) * float(device["settings"]["L"])
               * int(device["settings"].get("m", 1)) for device in devices(text))


# RUNS

def header(corner_name, temp=None):
    corner = levels.corner(corner_name)
    temp = corner.temp if temp is None else temp
    return corner, spice.header(corner.process, temp, {"vdd": corner.vdd, "vmid": corner.vmid})


def worst_delay(cell, netlist, corner_name, folder):
    corner, text = header(corner_name)
    supply = characterise.Supply(corner.vdd, corner.vmid)
    result = characterise.characterise(cell, netlist, text, supply, folder, grid=GRID)
    tables = characterise.worst_tables(result)
    arcs = [(arc[edge]["delay"][0][0], f"{pin} to {out} {edge}, {arc[edge]['pairs'][0][0]}")
            for (pin, out), arc in tables.items() for edge in ("rise", "fall") if arc[edge]]
    return max(arcs)


def switching_point(cell, netlist, literal, corner_name, temp, folder):
    """Input level at which the weak stage of ``literal`` crosses VDD/2, by a DC sweep of its pin."""
    corner, text = header(corner_name, temp)
    ports = truth.subckt_ports(Path(netlist).read_text(), cell)
    pin = {"nb": "B", "nbn": "BN", "na": "A", "nan": "AN"}[literal]
    partner = {"A": "AN", "AN": "A", "B": "BN", "BN": "B"}[pin]
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VMID": "vmid", "VGND": "0", "VNB": "0", pin: "drive",
            partner: "partner"}
    weak = literal if f"w_{literal}" not in Path(netlist).read_text() else f"w_{literal}"
    deck = "\n".join([
        f"axtern literal switching point of {cell}", ".include corner.spice", ".include cell.spice",
        "vvpwr vpwr 0 {vdd}", "vvmid vmid 0 {vmid}", "vdrive drive 0 0", "bpartner partner 0 v = {vdd} - v(drive)",
        f"x1 {' '.join(nets.get(port, port.lower()) for port in ports)} {cell}",
        ".control", f"dc vdrive 0 {SWEEP_STOP_V} 0.0005",
        f"meas dc vsw when v(x1.{weak})={corner.vdd / 2!r} fall=1",
        ".endc", ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "sweep.sp"
    source.write_text(deck)
    run_folder = folder / "spice"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "cell.spice").write_text(Path(netlist).read_text())
    figures = spice.run(source, run_folder, text, expect=("vsw",))
    return figures["vsw"], levels.nti_margin_mv(figures["vsw"], corner.vmid, corner.vdd)


def study(cell, variant, source):
    text = variant_netlist(Path(source).read_text(), variant)
    folder = BUILD / cell / variant
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text)
    literal = "nb" if cell == "axt_mul3_1" else "na"

    jobs = {
        "delay_ss": lambda: worst_delay(cell, netlist, "ss", folder / "char_ss"),
        "delay_tt": lambda: worst_delay(cell, netlist, "tt", folder / "char_tt"),
        "fall_ss25": lambda: max(fall.simulate(cell, netlist, header("ss", 25)[1], folder / "fall",
                                               *supplies("ss"))[1]),
        "vsw_tt": lambda: switching_point(cell, netlist, literal, "tt", 25, folder / "vsw_tt"),
        "vsw_ss25": lambda: switching_point(cell, netlist, literal, "ss", 25, folder / "vsw_ss25"),
        "vsw_ss100": lambda: switching_point(cell, netlist, literal, "ss", 100, folder / "vsw_ss100"),
        "truth_ss": lambda: truth_summary(cell, netlist, "ss", folder / "truth_ss"),
        "truth_tt": lambda: truth_summary(cell, netlist, "tt", folder / "truth_tt"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    transistors = count.count(count.read_netlist(text, cell), cell, str(netlist))
    return text, transistors, results


def supplies(corner_name):
    corner = levels.corner(corner_name)
    return corner.vdd, corner.vmid


def truth_summary(cell, netlist, corner_name, folder):
    corner, text = header(corner_name)
    vectors = truth.simulate(cell, netlist, text, folder, corner.vdd, corner.vmid)
    return truth.summary(vectors, corner.vdd, corner.vmid)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/literals/speed.py")
    parser.add_argument("cell", help="axt_mul3_1 or axt_and2n_1")
    parser.add_argument("variant", help=", ".join(VARIANTS))
    parser.add_argument("--netlist", type=Path, help="the cell's xschem netlist (default build/cells/CELL.spice)")
    parser.add_argument("--print", action="store_true", help="print the variant netlist and stop")
    args = parser.parse_args(argv)
    source = args.netlist or ROOT / "build" / "cells" / f"{args.cell}.spice"

    try:
        if not source.is_file():
            raise StudyError(f"no netlist {source}")
        if args.print:
            sys.stdout.write(variant_netlist(source.read_text(), args.variant))
            return 0
        text, transistors, results = study(args.cell, args.variant, source)
    except (StudyError, characterise.CharacteriseError, fall.FallError, truth.TruthError,
            spice.SpiceError, count.CountError, OSError) as error:
        print(f"speed.py: {args.cell} {args.variant}: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell} {args.variant}: {transistors} transistors, gate area {gate_area(text):.3f} um2")
    for corner in ("ss", "tt"):
        delay, arc = results[f"delay_{corner}"]
        print(f"worst-pair delay at {corner}: {delay:.3f} ns ({arc})")
    print(f"slowest 2 -> 1 output edge at ss 25 C: {results['fall_ss25']:.3f} ns")
    for point in ("tt", "ss25", "ss100"):
        vsw, margin = results[f"vsw_{point}"]
        print(f"switching point at {point}: {vsw:.4f} V, margin {margin:.1f} mV")
    for corner in ("tt", "ss"):
        summary = results[f"truth_{corner}"]
        print(f"truth at {corner}: {summary['vectors_wrong']} wrong, swing error "
              f"{summary['swing_err_pct']:.3g}%, static {summary['static_ua']:.4g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
