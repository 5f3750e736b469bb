import argparse
import os
import shutil
import sys
from pathlib import Path

from axtern import levels, spice

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "levels"

LITERALS = {
    "axt_nti_1": BENCHES / "nti_cell.sp",
}

SIGNOFF_KEYS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VMID")


class MarginBenchError(Exception):
    pass


def figures(vsw, vmid, vdd):
    """NTI margins of one switching point, in mV, by the rules of tech/levels.toml."""
    return {
        "vsw_mv": vsw * 1000,
        "margin_mv": levels.nti_margin_mv(vsw, vmid, vdd),
        "low_margin_mv": levels.nti_low_margin_mv(vsw, vdd),
    }


def signoff_environment():
    missing = [key for key in SIGNOFF_KEYS if not os.environ.get(key)]
    if missing:
        raise MarginBenchError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vmid = float(os.environ["SIGNOFF_VMID"])
    except ValueError as error:
        raise MarginBenchError(f"unreadable supply from signoff: {error}") from None
    return (Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_DIR"]), vdd, vmid)


def measure(cell, netlist, header, folder, vdd, vmid):
    if cell not in LITERALS:
        raise MarginBenchError(f"{cell} is not a literal cell; known: {', '.join(LITERALS)}")
    deck = LITERALS[cell]
    for path in (netlist, header):
        if not path.is_file():
            raise MarginBenchError(f"{path} does not exist")
    run_folder = folder / f"margin_{cell}"
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, run_folder / "cell.spice")
    result = spice.run(deck, run_folder, header.read_text(), expect=("vsw", "vsw_last"))
    vsw = levels.switching_point(result["vsw"], result["vsw_last"], f"{cell} at {header.name}")
    return figures(vsw, vmid, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.margin")
    parser.add_argument("cell")
    parser.add_argument("--signoff", action="store_true", required=True,
                        help="run as a sign-off bench on the netlist and corner that signoff gives")
    args = parser.parse_args(argv)

    try:
        netlist, header, folder, vdd, vmid = signoff_environment()
        result = measure(args.cell, netlist, header, folder, vdd, vmid)
    except (MarginBenchError, levels.LevelsError, spice.SpiceError) as error:
        print(f"axtern.margin: {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
