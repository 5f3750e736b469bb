import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import levels, spice, tdpl  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "compare"
EXTRACTED = ROOT / "build" / "extracted"
BINARY = HERE / "binary.sp"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"

# BENCH SETTINGS
RAMP_NS = 0.05                  # ideal input ramp, 0 to 100%
LOAD_FF = 5                     # on every output wire
PRESET_NS = 30
WINDOW_NS = 30
MAX_STEP_PS = 20


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    cell: str                   # axtern cell whose function the design performs
    subckt: str
    ternary: bool               # dual-rail ternary pins, or thermometer-coded binary wires
    netlist: Path
    area_cells: tuple           # (LEF file, macro) of every cell the design uses


DESIGNS = {
    "axt_and2n_1": Design("axt_and2n_1", "axt_and2n_1", "axt_and2n_1", True, EXTRACTED / "axt_and2n_1.spice",
                          ((ROOT / "lef" / "axt_and2n_1.lef", "axt_and2n_1"),)),
    "bin_min2": Design("bin_min2", "axt_and2n_1", "bin_min2", False, BINARY,
                       ((KIT_LEF, "sky130_fd_sc_hd__and2_1"),) * 2 + ((KIT_LEF, "sky130_fd_sc_hd__nand2_1"),) * 2),
    "axt_or2n_1": Design("axt_or2n_1", "axt_or2n_1", "axt_or2n_1", True, EXTRACTED / "axt_or2n_1.spice",
                         ((ROOT / "lef" / "axt_or2n_1.lef", "axt_or2n_1"),)),
    "bin_max2": Design("bin_max2", "axt_or2n_1", "bin_max2", False, BINARY,
                       ((KIT_LEF, "sky130_fd_sc_hd__or2_1"),) * 2 + ((KIT_LEF, "sky130_fd_sc_hd__nor2_1"),) * 2),
    "axt_cyc1_1": Design("axt_cyc1_1", "axt_cyc1_1", "axt_cyc1_1", True, EXTRACTED / "axt_cyc1_1.spice",
                         ((ROOT / "lef" / "axt_cyc1_1.lef", "axt_cyc1_1"),)),
    "bin_cyc1": Design("bin_cyc1", "axt_cyc1_1", "bin_cyc1", False, BINARY,
                       ((KIT_LEF, "sky130_fd_sc_hd__inv_1"), (KIT_LEF, "sky130_fd_sc_hd__and2b_1"),
                        (KIT_LEF, "sky130_fd_sc_hd__nand2b_1"), (KIT_LEF, "sky130_fd_sc_hd__buf_1"))),
}


# LEVELS AND WIRES

def thermometer(level):
    return (int(level >= 1), int(level >= 2))


def wires(design, pin, level, vdd, vmid):
    """(wire name, volts) of one ternary pin at ``level`` in the design's own coding."""
    if design.ternary:
        value = (0.0, vmid, vdd)
        return [(pin, value[level]), (f"{pin}N", value[2 - level])]
    return [(f"{pin}{bit + 1}", vdd * high) for bit, high in enumerate(thermometer(level))]


def output_wires(design, out, level, vdd, vmid):
    """(wire name, volts) of one output at ``level``: one wire a ternary output, two a binary-coded one."""
    if design.ternary:
        return [(out, (0.0, vmid, vdd)[level])]
    return [(f"{out}{bit + 1}", vdd * high) for bit, high in enumerate(thermometer(level))]


def area_um2(lef, macro):
    text = Path(lef).read_text()
    match = re.search(rf"MACRO {re.escape(macro)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if match is None:
        raise CompareError(f"{lef} has no SIZE for {macro}")
    return float(match.group(1)) * float(match.group(2))


# DECK

def transitions(cell):
    inputs = list(tdpl.cell(cell).inputs)
    vectors = list(itertools.product(range(3), repeat=len(inputs)))
    return inputs, [(before, after) for before in vectors for after in vectors if before != after]


def deck(design, vdd, vmid):
    """Return the deck text and, for each transition, the measures it prints."""
    inputs, steps = transitions(design.cell)
    outputs = ["Y", "YN"]
    table = {tuple(v[pin] for pin in inputs): out for v, out in tdpl.truth_table(design.cell)}
    start, stop = PRESET_NS, PRESET_NS + WINDOW_NS
    lines = [f"axtern comparison of {design.name}", ".include corner.spice", ".include design.spice",
             ".option gmin=1e-15 method=gear", ""]
    measures, plan = [], []
    for index, (before, after) in enumerate(steps):
        sources = [("vpwr", "VPWR", vdd)] + ([("vmid", "VMID", vmid)] if design.ternary else [])
        node = {name: f"{name.lower()}_{index}" for _, name, _ in sources}
        node["VGND"] = "0"
        for source, name, value in sources:
            lines.append(f"{source}_{index} {node[name]} 0 {value}")
        driven = []
        for pin, old, new in zip(inputs, before, after):
            for (wire, v0), (_, v1) in zip(wires(design, pin, old, vdd, vmid), wires(design, pin, new, vdd, vmid)):
                node[wire] = f"{wire.lower()}_{index}"
                lines.append(f"v{wire.lower()}_{index} {node[wire]} 0 pwl(0 {v0} {start}n {v0} "
                             f"{start + RAMP_NS:g}n {v1})")
                driven.append((f"v{wire.lower()}_{index}", v0, v1))
        out_wires = {}
        for out in outputs:
            names = [wire for wire, _ in output_wires(design, out, 0, vdd, vmid)]
            out_wires[out] = names
            for wire in names:
                node[wire] = f"{wire.lower()}_{index}"
                lines.append(f"c{wire.lower()}_{index} {node[wire]} 0 {LOAD_FF}f")
        if design.ternary:
            ports = spice_ports(design)
            nets = [node.get(port, node.get({"VPB": "VPWR", "VNB": "VGND"}.get(port, port))) for port in ports]
            if None in nets:
                raise CompareError(f"{design.name}: no net for ports {ports}")
        else:
            order = ([f"{p}{b}" for p in inputs for b in (1, 2)] + ["VGND", "VPWR"]
                     + [f"{o}{b}" for o in ("Y", "YN") for b in ("1", "2")])
            nets = [node[port] for port in order]
        lines.append(f"x{index} {' '.join(nets)} {design.subckt}")

        # One entry a changing output: the wires that move and the level each moves between.
        moving = []
        for out in outputs:
            old, new = table[before][out], table[after][out]
            if old == new:
                continue
            for wire, (_, v0), (_, v1) in zip(out_wires[out], output_wires(design, out, old, vdd, vmid),
                                              output_wires(design, out, new, vdd, vmid)):
                if v0 != v1:
                    name = f"t_{index}_{wire.lower()}"
                    measures.append(f"meas tran {name} when v({node[wire]})={(v0 + v1) / 2!r} cross=last")
                    moving.append((out, name))
        # Every source's energy counts, the inputs' too, because a pass input charges the load itself.
        charges = [(f"{source}_{index}", value) for source, _, value in sources]
        charges += [(source, v1) for source, _, v1 in driven]
        names = []
        # The charge is read from ngspice's running integral at both ends of the window, because its
        # own integ measure prints the window beside the value.
        for source, v1 in charges:
            q, i = f"q_{source}", f"i_{source}"
            measures += [f"let {q} = integ(i({source}))",
                         f"meas tran {q}_start find {q} at={start}n",
                         f"meas tran {q}_stop find {q} at={stop}n",
                         f"meas tran {i} find i({source}) at={stop}n"]
            names.append((q, i, v1))
        plan.append({"before": before, "after": after, "moving": moving, "sources": names})
        lines.append("")
    lines += [".control", f"tran 1p {stop}n 0 {MAX_STEP_PS}p", *measures, ".endc", ".end", ""]
    return "\n".join(lines), plan


def spice_ports(design):
    text = design.netlist.read_text()
    match = re.search(rf"^\.subckt\s+{design.subckt}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if match is None:
        raise CompareError(f"{design.netlist} holds no .subckt {design.subckt}")
    return [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


# FIGURES

def figures(plan, results):
    """Worst delay (ns) and its step, mean energy per input change (fJ), mean and worst static power (nW)."""
    start = PRESET_NS + RAMP_NS / 2
    worst, worst_step, energies, static = None, None, [], {}
    for entry in plan:
        for _, name in entry["moving"]:
            delay = results[name] * 1e9 - start
            if worst is None or delay > worst:
                worst, worst_step = delay, (entry["before"], entry["after"])
        power = sum(-results[i] * volts for _, i, volts in entry["sources"])
        charge = {q: results[f"{q}_stop"] - results[f"{q}_start"] for q, _, _ in entry["sources"]}
        energy = sum(-charge[q] * volts for q, _, volts in entry["sources"]) - power * WINDOW_NS * 1e-9
        energies.append(energy * 1e15)
        static[entry["after"]] = power * 1e9
    if worst is None:
        raise CompareError("no output moved in any step")
    return {"worst_delay_ns": worst, "worst_step": worst_step, "energy_fj": sum(energies) / len(energies),
            "leakage_mean_nw": sum(static.values()) / len(static), "leakage_worst_nw": max(static.values())}


def run(name, corner_name):
    design = DESIGNS[name]
    for path in (design.netlist, KIT_SPICE):
        if not Path(path).is_file():
            raise CompareError(f"{path} is missing")
    corner = levels.corner(corner_name)
    text, plan = deck(design, corner.vdd, corner.vmid)
    folder = BUILD / name / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    included = design.netlist.read_text()
    if not design.ternary:
        included = f".include {KIT_SPICE}\n" + included
    (folder / "design.spice").write_text(included)
    source = folder / "compare.sp"
    source.write_text(text)
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    results = spice.run(source, folder, header, timeout=3600)
    result = figures(plan, results)
    result["area_um2"] = sum(area_um2(lef, macro) for lef, macro in design.area_cells)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/compare/compare.py")
    parser.add_argument("designs", nargs="*", default=list(DESIGNS))
    parser.add_argument("--corner", action="append", dest="corners")
    args = parser.parse_args(argv)
    unknown = [name for name in args.designs if name not in DESIGNS]
    if unknown:
        print(f"compare.py: unknown design {', '.join(unknown)}; known: {', '.join(DESIGNS)}", file=sys.stderr)
        return 1
    print("| design | corner | area (um2) | worst delay (ns) | worst step | energy per input change (fJ) "
          "| leakage mean / worst (nW) |")
    print("|---|---|---|---|---|---|---|")
    try:
        for name in args.designs:
            for corner in args.corners or ["tt", "ss"]:
                r = run(name, corner)
                before, after = r["worst_step"]
                print(f"| {name} | {corner} | {r['area_um2']:.2f} | {r['worst_delay_ns']:.3f} "
                      f"| {before} -> {after} | {r['energy_fj']:.1f} "
                      f"| {r['leakage_mean_nw']:.3g} / {r['leakage_worst_nw']:.3g} |")
    except (CompareError, spice.SpiceError, levels.LevelsError) as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
