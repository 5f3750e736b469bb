import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from axtern import edge, levels, spice
from axtern.levels import NFET, PFET_HVT, Device

ROOT = Path(__file__).resolve().parents[1]
DC_DECK = ROOT / "benches" / "pti" / "dc.sp"
BUILD = ROOT / "build" / "sizing"
RESULTS = BUILD / "pti.json"

TEMPS = (25, 85, 100)
EDGE_TEMPS = (25, 100)
MAX_JOBS = 2
LIMIT_MV = levels.LIMIT_MV
INPUTS = levels.INPUTS
INPUT_LABELS = levels.INPUT_LABELS


@dataclass(frozen=True)
class StudyCorner:
    name: str
    vdd: float
    vmid: float


# VMID expected after the re-fix (NTI worst switching point + 10% of VDD + 40 mV)
CORNERS = (StudyCorner("tt", 1.80, 0.805), StudyCorner("ss", 1.60, 0.737))
# ss VMID of the first landing and the window midpoint of the planning sweep
SENSITIVITY_VMID = (0.695, 0.797)


# TOPOLOGIES
# A three-device form has its first stage on the output.

ROLES = {
    "diode3": ("up", "down", "diode"),
    "diode7": ("up", "down", "diode", "mid_up", "mid_down", "out_up", "out_down"),
    "starved7": ("up", "down", "starve", "mid_up", "mid_down", "out_up", "out_down"),
    "ratioed3": ("up", "down_top", "down_bottom"),
}

CONNECTIONS = {
    # role: drain gate source bulk
    "up": ("stage", "a", "vpwr", "vpwr"),
    "down": ("stage", "a", "stack", "vgnd"),
    "diode": ("stack", "stack", "vgnd", "vgnd"),
    "starve": ("stack", "vmid", "vgnd", "vgnd"),
    "down_top": ("stage", "a", "stack", "vgnd"),
    "down_bottom": ("stack", "a", "vgnd", "vgnd"),
    "mid_up": ("inner", "stage", "vpwr", "vpwr"),
    "mid_down": ("inner", "stage", "vgnd", "vgnd"),
    "out_up": ("y", "inner", "vpwr", "vpwr"),
    "out_down": ("y", "inner", "vgnd", "vgnd"),
}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    topology: str
    devices: tuple              # (role, Device) pairs in the topology's order
    note: str = ""

    def subcircuit(self):
        roles = ROLES[self.topology]
        if tuple(role for role, _ in self.devices) != roles:
            raise SizingError(f"{self.name}: roles {[r for r, _ in self.devices]} are not {roles}")
        lines = [".subckt dut a vgnd vmid vnb vpb vpwr y"]
        for role, device in self.devices:
            levels.check_size(device)
            nodes = CONNECTIONS[role]
            if "out_up" not in roles:
                nodes = ["y" if node == "stage" else node for node in nodes]
            lines.append(f"x{role} {' '.join(nodes)} {device.model} "
                         f"w={device.w:g} l={device.l:g} m={device.fingers}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def sizes(self):
        return ", ".join(f"{role} {device.size_text()}" for role, device in self.devices)


def _p(w, l=0.15, fingers=1):
    return Device(PFET_HVT, w, l, fingers)


def _n(w, l=0.15, fingers=1):
    return Device(NFET, w, l, fingers)


def _diode7(name, up, down=None, diode=None, mid=None, out=None, note=""):
    mid_up, mid_down = mid or (_p(0.42), _n(0.42))
    out_up, out_down = out or (_p(1.0), _n(0.42))
    return Candidate(name, "diode7", (
        ("up", up), ("down", down or _n(0.42)), ("diode", diode or _n(0.42)),
        ("mid_up", mid_up), ("mid_down", mid_down), ("out_up", out_up), ("out_down", out_down)),
        note)


CANDIDATES = (
    Candidate("ratioed", "ratioed3", (("up", _p(4.0)), ("down_top", _n(0.42, 8.0)),
                                      ("down_bottom", _n(0.42, 8.0))),
              "planning PTI of the first landing, 37 sites or more"),
    Candidate("diode3", "diode3", (("up", _p(1.0)), ("down", _n(0.42, 0.35)),
                                   ("diode", _n(0.42, 0.35))),
              "diode stack alone"),
    _diode7("diode7_p042", _p(0.42), note="planning 7-device form"),
    _diode7("diode7_p1", _p(1.0)),
    _diode7("diode7_p2", _p(1.0, fingers=2)),
    _diode7("diode7_p4", _p(1.0, fingers=4)),
    _diode7("diode7_p2_skew", _p(1.0, fingers=2), mid=(_p(0.42, 1.0), _n(1.0)),
            note="middle inverter skewed low"),
    _diode7("diode7_p4_skew", _p(1.0, fingers=4), mid=(_p(0.42, 1.0), _n(1.0)),
            note="middle inverter skewed low"),
    _diode7("diode7_p4_d3", _p(1.0, fingers=4), down=_n(0.5), diode=_n(0.5, fingers=3),
            note="wider stack for the edge from 0 to 2"),
    Candidate("starved7", "starved7", (
        ("up", _p(0.42)), ("down", _n(0.42)), ("starve", _n(0.42, 1.0)),
        ("mid_up", _p(0.42)), ("mid_down", _n(0.42)), ("out_up", _p(1.0)), ("out_down", _n(0.42))),
        "pull-down starved by an nfet gated from VMID"),
    Candidate("starved7_l4", "starved7", (
        ("up", _p(0.42)), ("down", _n(0.42)), ("starve", _n(0.42, 4.0)),
        ("mid_up", _p(0.42)), ("mid_down", _n(0.42)), ("out_up", _p(1.0)), ("out_down", _n(0.42))),
        "pull-down starved by an nfet gated from VMID"),
)


# RULES

def pti_high_margin_mv(vsw, vdd):
    return levels.pti_high_margin_mv(vsw, vdd)


def pti_margin_mv(vsw, vmid, vdd):
    return levels.pti_margin_mv(vsw, vmid, vdd)


def margins(vsw_by_temp, vdd, vmid):
    """Return the worst PTI margins over temperature: from VMID (the lowest switching
    point sets it) and from level 2 (the highest sets it), in mV."""
    values = list(vsw_by_temp.values())
    if not values:
        raise SizingError("no switching point to judge")
    return {"pti_margin_mv": pti_margin_mv(min(values), vmid, vdd),
            "pti_high_margin_mv": pti_high_margin_mv(max(values), vdd)}


# RUNS

def dc(candidate, corner, temp, folder):
    params = {"vdd": corner.vdd, "vmid": corner.vmid}
    header = spice.header(corner.name, temp, params) + candidate.subcircuit()
    expect = ["vsw", "vsw_last", "idrive_up", "idrive_down"] \
        + [f"vout_{i}" for i in INPUTS] + [f"idd_{i}" for i in INPUTS]
    figures = spice.run(DC_DECK, folder, header, expect=expect)
    figures["vsw"] = levels.switching_point(figures["vsw"], figures["vsw_last"],
                                            f"{candidate.name} at {corner.name} {temp} C")
    return figures


def edges(candidate, process, vdd, vmid, temp, folder):
    corner_text = spice.header(process, temp, {"vdd": vdd, "vmid": vmid})
    result, errors = edge.simulate(corner_text, candidate.subcircuit(), folder, vdd, vmid)
    return {**result, **({"errors": errors} if errors else {})}


def _job(job):
    kind, candidate, arguments = job
    print(f"{candidate.name}: {kind} {arguments[:-1]}", file=sys.stderr)
    if kind == "dc":
        try:
            return dc(candidate, *arguments)
        except (levels.LevelsError, spice.SpiceError) as error:
            return {"error": str(error)}
    return edges(candidate, *arguments)


def study(names=None, out=RESULTS, workers=MAX_JOBS, sensitivity=(), dc_runs=True):
    """Run the DC and edge benches of the named candidates and merge them into ``out``."""
    if not 1 <= workers <= MAX_JOBS:
        raise SizingError(f"at most {MAX_JOBS} ngspice processes may run at once")
    chosen = [c for c in CANDIDATES if names is None or c.name in names]
    unknown = set(names or ()) - {c.name for c in CANDIDATES}
    if unknown:
        raise SizingError(f"unknown candidates {', '.join(sorted(unknown))}")
    for candidate in chosen:
        candidate.subcircuit()

    ss = next(k for k in CORNERS if k.name == "ss")
    jobs = []
    for c in chosen:
        for k in CORNERS if dc_runs else ():
            for t in TEMPS:
                jobs.append(("dc", c, (k, t, BUILD / c.name / f"dc_{k.name}_{t}")))
        for vmid in (ss.vmid, *sensitivity):
            for t in EDGE_TEMPS:
                jobs.append(("edge", c, ("ss", ss.vdd, vmid, t,
                                         BUILD / c.name / f"edge_ss_{vmid:g}_{t}")))
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        results = list(pool.map(_job, jobs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    data = json.loads(Path(out).read_text()) if Path(out).is_file() else {}
    for (kind, c, arguments), figures in zip(jobs, results):
        entry = data.setdefault(c.name, {})
        entry["topology"] = c.topology
        entry["sizes"] = c.sizes()
        entry["note"] = c.note
        if kind == "dc":
            k, t, _ = arguments
            entry.setdefault("dc", {}).setdefault(k.name, {})[str(t)] = figures
        else:
            _, _, vmid, t, _ = arguments
            entry.setdefault("edge", {}).setdefault(f"{vmid:g}", {})[str(t)] = figures
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(data, indent=1, sort_keys=True))
    return data


# EXTRACTED CELL

CELL_DECK = ROOT / "benches" / "levels" / "pti_cell.sp"
EXTRACTED = ROOT / "build" / "extracted" / "axt_pti_1.spice"
CELL_CORNERS = (("tt", 1.80), ("ss", 1.60), ("sf", 1.80), ("fs", 1.80))


def _cell_switching_point(job):
    netlist, process, vdd, temp, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist.read_text())
    header = spice.header(process, temp, {"vdd": vdd, "vmid": vdd / 2})
    figures = spice.run(CELL_DECK, folder, header, expect=("vsw", "vsw_last"))
    return levels.switching_point(figures["vsw"], figures["vsw_last"],
                                  f"axt_pti_1 at {process} {temp} C")


def extracted(netlist=EXTRACTED, workers=MAX_JOBS):
    """Return the switching points of an extracted axt_pti_1 as {(process, temp): volts}."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"{netlist} does not exist; run signoff extract signoff/axtern.toml axt_pti_1")
    jobs = [(netlist, process, vdd, t, BUILD / "extracted" / f"{process}_{t}")
            for process, vdd in CELL_CORNERS for t in TEMPS]
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        points = list(pool.map(_cell_switching_point, jobs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return {(process, t): vsw for (_, process, _, t, _), vsw in zip(jobs, points)}


def extracted_table(points):
    vmid = {k.name: k.vmid for k in CORNERS}
    out = ["| corner | VDD (V) | Vsw 25/85/100 C (V) | margin from level 2 (mV) | margin from VMID (mV) |",
           "|---|---|---|---|---|"]
    for process, vdd in CELL_CORNERS:
        vsw = {t: points[process, t] for t in TEMPS}
        high = pti_high_margin_mv(max(vsw.values()), vdd)
        low = f"{margins(vsw, vdd, vmid[process])['pti_margin_mv']:.0f} at VMID {vmid[process]:g} V" \
            if process in vmid else "VMID not fixed"
        out.append(f"| {process} | {vdd:.2f} | " + "/".join(f"{vsw[t]:.4f}" for t in TEMPS)
                   + f" | {high:.0f} | {low} |")
    return "\n".join(out) + "\n"


# REPORT

def _edge_text(figures, name):
    if "error" in figures or name in figures.get("errors", {}):
        return "none"
    if name not in figures:
        return "n/r"
    return f"{figures[name]:.3g}"


def table(path=RESULTS):
    """Return the Markdown tables of a study results file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} does not exist; run python -m axtern.sizing study") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not valid JSON: {error}") from None
    ss = next(k for k in CORNERS if k.name == "ss")
    out = ["| candidate | devices (W/L um) | Vsw tt 25/85/100 C (V) | Vsw ss 25/85/100 C (V) "
           "| margin from VMID tt/ss (mV) | margin from level 2 tt/ss (mV) |",
           "|---|---|---|---|---|---|"]
    failed = {name: entry for name, entry in data.items()
              if any("error" in f for by_temp in entry["dc"].values() for f in by_temp.values())}
    data = {name: entry for name, entry in data.items() if name not in failed}
    for name, entry in data.items():
        vsw = {k.name: {int(t): f["vsw"] for t, f in entry["dc"][k.name].items()} for k in CORNERS}
        rules = {k.name: margins(vsw[k.name], k.vdd, k.vmid) for k in CORNERS}
        out.append(f"| {name} | {entry['sizes']} | "
                   + " | ".join("/".join(f"{vsw[k.name][t]:.3f}" for t in TEMPS) for k in CORNERS)
                   + f" | {rules['tt']['pti_margin_mv']:.0f}/{rules['ss']['pti_margin_mv']:.0f}"
                   + f" | {rules['tt']['pti_high_margin_mv']:.0f}/{rules['ss']['pti_high_margin_mv']:.0f} |")

    out += ["", "| candidate | corner | output at " + " / ".join(INPUT_LABELS)
            + " (V) | I(VPWR) at the same inputs (nA) | drive up/down at VDD/2 (uA) |",
            "|---|---|---|---|---|"]
    for name, entry in data.items():
        for k in CORNERS:
            for t in (25, 100):
                f = entry["dc"][k.name][str(t)]
                out.append(f"| {name} | {k.name} {t} C | "
                           + " / ".join(f"{f[f'vout_{i}']:.3f}" for i in INPUTS) + " | "
                           + " / ".join(levels._format_current(f[f'idd_{i}'] * 1e9) for i in INPUTS)
                           + f" | {f['idrive_up'] * 1e6:.3g} / {f['idrive_down'] * 1e6:.3g} |")

    out += ["", "| candidate | VMID (V) | to VMID, 25/100 C (ns) | to VMID + 10%, 25/100 C (ns) "
            "| dual-rail to VMID, 25/100 C (ns) | dual-rail to VMID - 10%, 25/100 C (ns) "
            "| 0 to VDD, 25/100 C (ns) |",
            "|---|---|---|---|---|---|---|"]
    for name, entry in data.items():
        for vmid, by_temp in sorted(entry.get("edge", {}).items(),
                                    key=lambda item: (float(item[0]) != ss.vmid, item[0])):
            cells = []
            for figure in ("vmid_ns", "vmid_high_ns", "ref_vmid_ns", "ref_vmid_low_ns", "rise_ns"):
                cells.append("/".join(_edge_text(by_temp[str(t)], figure) for t in EDGE_TEMPS))
            out.append(f"| {name} | {float(vmid):.3f} | " + " | ".join(cells) + " |")
    for name, entry in failed.items():
        errors = sorted({f["error"] for by_temp in entry["dc"].values()
                         for f in by_temp.values() if "error" in f})
        out += ["", f"{name} gave no DC figures: {errors[0]}"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="run the PTI study S2 and merge into build/sizing/pti.json")
    run.add_argument("names", nargs="*", help="candidates (default: all)")
    run.add_argument("--jobs", type=int, default=MAX_JOBS)
    run.add_argument("--edges-only", action="store_true", help="keep the DC figures already merged")
    run.add_argument("--sensitivity", action="store_true",
                     help=f"edges also at ss VMID {' and '.join(map(str, SENSITIVITY_VMID))} V")
    commands.add_parser("table", help="print the Markdown tables of build/sizing/pti.json")
    cell = commands.add_parser("extracted", help="switching points of the extracted axt_pti_1")
    cell.add_argument("--netlist", default=str(EXTRACTED))
    args = parser.parse_args(argv)

    try:
        if args.command == "study":
            study(args.names or None, workers=args.jobs,
                  sensitivity=SENSITIVITY_VMID if args.sensitivity else (),
                  dc_runs=not args.edges_only)
            print(f"wrote {RESULTS}")
        elif args.command == "extracted":
            sys.stdout.write(extracted_table(extracted(args.netlist)))
        else:
            sys.stdout.write(table())
    except (SizingError, levels.LevelsError, spice.SpiceError, edge.EdgeError) as error:
        print(f"axtern.sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
