import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import spice  # noqa: E402

BUILD = ROOT / "build" / "cyc1"
EXTRACTED = ROOT / "build" / "extracted"
RAMP_NS = 0.08
START_NS = 1
STOP_NS = 40
LOAD_FF = 5
BAND = 0.1                      # an output has arrived once it stays within 10% of VDD of its level

# POINTS
# ss runs at 25 C as well as 100 C, because a node pulled from VDD down to VMID is slowest cold (R13).
POINTS = {
    "tt": ("tt", 25, 1.8, 0.8048),
    "ss25": ("ss", 25, 1.6, 0.7369),
    "ss100": ("ss", 100, 1.6, 0.7369),
}

# STEPS
# (name, A before, A after, output, level before, level after); each output also loads one axt_nti_1 input.
STEPS = (
    ("Y 2->1, A 1->0", 1, 0, "Y", 2, 1),
    ("YN 2->1, A 2->0", 2, 0, "YN", 2, 1),
    ("Y 1->0, A 0->2", 0, 2, "Y", 1, 0),
    ("YN 1->2, A 0->2", 0, 2, "YN", 1, 2),
)


def volts(level, vdd, vmid):
    return (0.0, vmid, vdd)[level]


def deck(vdd, vmid):
    lines = ["axtern cyc1 output edges", ".include corner.spice", ".include cyc1.spice", ".include nti.spice",
             ".option gmin=1e-15 method=gear", "vpwr VPWR 0 {vdd}", "vmid VMID 0 {vmid}", "vgnd VGND 0 0"]
    measures = []
    for index, (_, before, after, output, start, level) in enumerate(STEPS):
        a0, a1 = volts(before, vdd, vmid), volts(after, vdd, vmid)
        ramp = f"{START_NS}n {{}} {START_NS + RAMP_NS:g}n {{}}"
        lines.append(f"va{index} a{index} 0 pwl(0 {a0} {ramp.format(a0, a1)})")
        lines.append(f"van{index} an{index} 0 pwl(0 {vdd - a0} {ramp.format(vdd - a0, vdd - a1)})")
        nodes = {"Y": f"y{index}", "YN": f"yn{index}"}
        lines.append(f"x{index} a{index} an{index} VGND VMID VGND VPWR VPWR {nodes['Y']} {nodes['YN']} axt_cyc1_1")
        lines.append(f"xl{index} {nodes[output]} VGND VMID VGND VPWR VPWR l{index} axt_nti_1")
        lines.append(f"cl{index} {nodes[output]} 0 {LOAD_FF}f")
        # The output has arrived at its last crossing into the band on the side it comes from.
        edge = volts(level, vdd, vmid) + (BAND if start > level else -BAND) * vdd
        node = nodes[output]
        measures += [f"meas tran arrive{index} when v({node})={edge} cross=last",
                     f"meas tran final{index} find v({node}) at={STOP_NS}n"]
    lines += [".control", f"tran 2p {STOP_NS}n 0 20p", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def run(point):
    process, temp, vdd, vmid = POINTS[point]
    netlists = {name: EXTRACTED / f"{source}.spice" for name, source in (("cyc1.spice", "axt_cyc1_1"),
                                                                            ("nti.spice", "axt_nti_1"))}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise SystemExit(f"edges.py: {netlist} is missing; run make cells first")
    folder = BUILD / point
    folder.mkdir(parents=True, exist_ok=True)
    for name, netlist in netlists.items():
        (folder / name).write_text(netlist.read_text())
    source = folder / "edges.sp"
    source.write_text(deck(vdd, vmid))
    figures = spice.run(source, folder, spice.header(process, temp, {"vdd": vdd, "vmid": vmid}))
    rows = []
    for index, (name, _, _, _, _, level) in enumerate(STEPS):
        final = figures[f"final{index}"]
        settled = abs(final - volts(level, vdd, vmid)) <= BAND * vdd
        arrive = (figures[f"arrive{index}"] - (START_NS + RAMP_NS / 2) * 1e-9) * 1e9
        rows.append((name, arrive if settled else None, final))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/cyc1/edges.py")
    parser.add_argument("points", nargs="*", default=list(POINTS))
    args = parser.parse_args(argv)
    print("| point | step | arrival within 10% of VDD (ns) | settled (V) |")
    print("|---|---|---|---|")
    for point in args.points:
        for name, arrive, final in run(point):
            shown = "never" if arrive is None else f"{arrive:.3f}"
            print(f"| {point} | {name} | {shown} | {final:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
