import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import leak, levels, spice, tile  # noqa: E402

BUILD = ROOT / "build" / "parking"


def parts(park, x, k, lanes, spares, decaps):
    """(label, master, count, pin levels) of every leaf state in the sleeping macro."""
    sleep = {"SLEEP": 2, "SLEEPN": 0}
    parked = {"P": park, "PN": 2 - park, **sleep}
    return [
        ("park cell of K", "axt_park_1", 1, {"A": k, "AN": 2 - k, **parked}),
        ("park cell of X", "axt_park_1", lanes, {"A": x, "AN": 2 - x, **parked}),
        ("mul3 on parked inputs", "axt_mul3_1", lanes, {"A": park, "AN": 2 - park, "B": park, "BN": 2 - park}),
        ("spare", "axt_spare_1", spares, {}),
        ("decap", "axt_decapm_4", decaps, {}),
        ("diode on SLEEP", "axt_ant_1", 1, {"DIODE": 2}),
        ("diode on SLEEPN", "axt_ant_1", 1, {"DIODE": 0}),
    ]


def deck(rows, netlists):
    """One instance of each leaf state with supplies of its own; inputs sit on the supply of their level."""
    lines = ["axtern parking: each leaf cell alone", ".include corner.spice", *[f".include {path}" for path in netlists],
             ".option gmin=1e-15", ""]
    expect = []
    for index, (_, master, _, pins) in enumerate(rows):
        for supply, value in (("VPWR", "{vdd}"), ("VMID", "{vmid}"), ("VGND", "0")):
            lines.append(f"v{supply.lower()}_{index} {supply.lower()}_{index} 0 {value}")
        ports = tile.symbol_ports(master)
        nets = []
        for port in ports:
            supply = levels.SUPPLIES[pins[port]] if port in pins else levels.WELLS.get(port, port)
            nets.append(f"{supply.lower()}_{index}" if supply in levels.SUPPLIES else f"{port.lower()}_{index}")
        lines.append(f"x{index} {' '.join(nets)} {master}")
        expect += [f"i_{index}_{supply.lower()}" for supply in leak.SUPPLIES]
    lines += ["", ".control", "op"]
    lines += [f"let {name} = -i(v{name.split('_')[2]}_{name.split('_')[1]})" for name in expect]
    lines += [f"print {' '.join(expect)}", ".endc", ".end", ""]
    return "\n".join(lines), expect


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/parking/by_cell.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=85)
    parser.add_argument("--park", type=int, choices=leak.LEVELS, required=True)
    parser.add_argument("--x", type=int, choices=leak.LEVELS, required=True)
    parser.add_argument("--k", type=int, choices=leak.LEVELS, required=True)
    parser.add_argument("--lanes", type=int, default=8)
    parser.add_argument("--spares", type=int, default=2)
    parser.add_argument("--decaps", type=int, default=4)
    parser.add_argument("--leaf", type=leak.leaf_option, action="append", default=[])
    args = parser.parse_args(argv)

    try:
        corner = levels.corner(args.corner)
        rows = parts(args.park, args.x, args.k, args.lanes, args.spares, args.decaps)
        leaves = dict(args.leaf)
        netlists = sorted({str(leak.leaf_text(master, leaves)[0].resolve()) for _, master, _, _ in rows})
        text, expect = deck(rows, netlists)
        folder = BUILD / f"{args.corner}_{args.temp:g}C_p{args.park}_x{args.x}_k{args.k}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "by_cell.sp").write_text(text)
        header = spice.header(corner.process, args.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
        figures = spice.run(folder / "by_cell.sp", folder / "spice", header, expect=expect)
    except (leak.LeakError, levels.LevelsError, spice.SpiceError, tile.TileError, OSError) as error:
        print(f"by_cell.py: {error}", file=sys.stderr)
        return 1

    print(f"| part | count | VPWR (nA) | VMID (nA) | VGND (nA) |")
    print("|---|---|---|---|---|")
    total = dict.fromkeys(leak.SUPPLIES, 0.0)
    for index, (label, _, count, _) in enumerate(rows):
        each = {supply: figures[f"i_{index}_{supply.lower()}"] for supply in leak.SUPPLIES}
        for supply in leak.SUPPLIES:
            total[supply] += count * each[supply]
        print(f"| {label} | {count} | " + " | ".join(f"{each[s] * 1e9:.4g}" for s in leak.SUPPLIES) + " |")
    print("| sum | | " + " | ".join(f"{total[s] * 1e9:.4g}" for s in leak.SUPPLIES) + " |")
    print(f"sleep_nw = {leak.power(total, corner.vdd, corner.vmid) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
