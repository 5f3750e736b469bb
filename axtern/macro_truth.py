import sys
from dataclasses import dataclass
from pathlib import Path

from axtern import bench, lane, leak, levels, spice, tdpl, truth

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "macro_truth"
CELL = "axt_mul3_1"
SOURCE_OHMS = 10e3              # series resistance of every input, a weak restoring driver


class MacroTruthError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    k: int
    shift: int                  # lane i takes X = (i + shift) mod 3, so every lane sees every X

    @property
    def name(self):
        return f"k{self.k}_s{self.shift}"

    def x(self, lane_index):
        return (lane_index + self.shift) % 3


def runs():
    return [Run(k, shift) for k in leak.LEVELS for shift in leak.LEVELS]


def lane_count(ports):
    lanes = sorted(int(port[2:-1]) for port in ports if port.startswith("X[") and port.endswith("]"))
    if not lanes or lanes != list(range(len(lanes))):
        raise MacroTruthError(f"{leak.MACRO} has no lanes X[0] to X[n-1] among its ports")
    return len(lanes)


def reference():
    """The evaluator's Y and YN of a lane by (X, K)."""
    return {(vector["A"], vector["B"]): outputs for vector, outputs in tdpl.truth_table(CELL)}


def deck(ports, lanes, vdd, vmid, all_runs):
    """Return the DC deck of the awake macro over ``all_runs`` and the names of the figures it prints."""
    volts = (0.0, vmid, vdd)
    shared = {"k": None, "kn": None, "park": lane.DEFAULT_PARK, "parkn": 2 - lane.DEFAULT_PARK,
              "sleep": 0, "sleepn": 2}
    inputs = list(shared) + [f"{rail}_{i}" for i in range(lanes) for rail in ("x", "xn")]
    lines = [f"axtern macro truth bench of {leak.MACRO}", ".include corner.spice", ".include macro.spice",
             ".option gmin=1e-15", "",
             f"vvpwr vpwr 0 {vdd!r}", f"vvmid vmid 0 {vmid!r}", "vvgnd vgnd 0 0"]
    for node in inputs:
        lines += [f"v{node} {node}_drive 0 0", f"r{node} {node}_drive {node} {SOURCE_OHMS!r}"]
    lines.append(f"xmacro {' '.join(leak.port_nodes(ports, per_lane=True))} {leak.MACRO}")
    steps = []
    for run in all_runs:
        levels_now = {**shared, "k": run.k, "kn": 2 - run.k}
        for i in range(lanes):
            levels_now[f"x_{i}"], levels_now[f"xn_{i}"] = run.x(i), 2 - run.x(i)
        probes = {f"v_{run.name}_{i}_{output}": f"v({output}_{i})" for i in range(lanes) for output in ("y", "yn")}
        steps.append(({node: volts[level] for node, level in levels_now.items()}, probes))
    return leak.operating_points(lines, steps)


def judge(figures, lanes, vdd, vmid, all_runs, table=None):
    """Figures of the bench: lane vectors that read wrong, the worst swing error, and each lane's count."""
    table = reference() if table is None else table
    wrong = dict.fromkeys(range(lanes), 0)
    swing = 0.0
    for run in all_runs:
        for i in range(lanes):
            expected = table[(run.x(i), run.k)]
            bad = False
            for pin in ("Y", "YN"):
                voltage = figures[f"v_{run.name}_{i}_{pin.lower()}"]
                swing = max(swing, truth.swing_error_pct(voltage, expected[pin], vdd, vmid))
                bad |= truth.read_level(voltage, vdd, vmid) != expected[pin]
            wrong[i] += bad
    figures_out = {"vectors_wrong": sum(wrong.values()), "swing_err_pct": swing}
    figures_out.update({f"lane{i}_wrong": count for i, count in wrong.items()})
    return figures_out


def simulate(macro_text, leaves, header, folder, vdd, vmid, ngspice="ngspice"):
    text, ports, _ = leak.assemble(macro_text, leaves)
    bench.check_supplies(vdd, vmid)
    lanes = lane_count(ports)
    all_runs = runs()
    figures = leak.run_deck(text, *deck(ports, lanes, vdd, vmid, all_runs), folder, header, ngspice)
    return judge(figures, lanes, vdd, vmid, all_runs)


def main(argv=None):
    parser = bench.OneLineParser(prog="python -m axtern.macro_truth")
    parser.add_argument("macro", type=Path, help=f"folder of the tiler's {leak.NETLIST_NAME}")
    parser.add_argument("--leaf", type=leak.leaf_option, action="append", default=[],
                        help="CELL=NETLIST in place of build/extracted/CELL.spice")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--corner", help="a corner of tech/levels.toml")
    mode.add_argument("--signoff", action="store_true")
    args = parser.parse_args(argv)
    leaves = dict(args.leaf)

    try:
        macro_text = leak.read_macro(args.macro)
        if args.signoff:
            setting = bench.signoff_setting(leak.SIGNOFF_KEYS)
            macro_text = leak.signoff_netlist(macro_text, leaves)
            header, folder, vdd, vmid = setting.header_text, setting.folder / "macro_truth", setting.vdd, setting.vmid
        else:
            corner = levels.corner(args.corner)
            vdd, vmid = corner.vdd, corner.vmid
            header = spice.header(corner.process, corner.temp, {"vdd": vdd, "vmid": vmid})
            folder = BUILD / args.corner
        figures = simulate(macro_text, leaves, header, folder, vdd, vmid)
    except (MacroTruthError, leak.LeakError, bench.BenchError, levels.LevelsError, spice.SpiceError,
            tdpl.EvaluationError, OSError) as error:
        print(f"axtern.macro_truth: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
