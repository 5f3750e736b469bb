import argparse
import sys
from pathlib import Path

from axtern import bench, levels, spice

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "levels"

LITERALS = {
    "axt_nti_1": ("nti", BENCHES / "nti_cell.sp"),
    "axt_pti_1": ("pti", BENCHES / "pti_cell.sp"),
}

SIGNOFF_KEYS = bench.KEYS
SUPPLY_TOLERANCE_V = bench.SUPPLY_TOLERANCE_V
MarginBenchError = bench.BenchError


def figures(vsw, vmid, vdd, literal="nti"):
    """Margins of one literal's switching point, in mV, by the rules of tech/levels.toml."""
    if literal == "nti":
        return {
            "vsw_mv": vsw * 1000,
            "margin_mv": levels.nti_margin_mv(vsw, vmid, vdd),
            "low_margin_mv": levels.nti_low_margin_mv(vsw, vdd),
        }
    if literal == "pti":
        return {
            "vsw_mv": vsw * 1000,
            "margin_mv": levels.pti_margin_mv(vsw, vmid, vdd),
            "high_margin_mv": levels.pti_high_margin_mv(vsw, vdd),
        }
    raise MarginBenchError(f"unknown literal {literal!r}")


def signoff_environment():
    setting = bench.signoff_setting()
    return setting.netlist, setting.header, setting.folder, setting.vdd, setting.vmid


def measure(cell, netlist, header, folder, vdd, vmid, ngspice="ngspice"):
    """Return the margins of a literal cell's netlist at the supplies given, which must
    agree with the header's within SUPPLY_TOLERANCE_V.  Nothing is written before the
    inputs have been checked."""
    if cell not in LITERALS:
        raise MarginBenchError(f"{cell} is not a literal cell; known: {', '.join(LITERALS)}")
    netlist_text = bench.read_text(netlist)
    header_text = bench.read_text(header)
    bench.check_header(header_text, header, vdd, vmid)
    if not folder.is_dir():
        raise MarginBenchError(f"{folder} is not a folder")
    return switching_margins(cell, netlist_text, header_text, folder, vdd, vmid, ngspice, netlist)


def switching_margins(cell, netlist_text, header_text, folder, vdd, vmid, ngspice="ngspice", source="netlist"):
    """Run the switching-point deck of a literal cell in ``folder``/margin_CELL and return figures()."""
    literal, deck = LITERALS[cell]
    spice.subckt_ports(netlist_text, cell, str(source))
    run_folder = Path(folder) / f"margin_{cell}"
    try:
        run_folder.mkdir(exist_ok=True)
        (run_folder / "cell.spice").write_text(netlist_text)
    except OSError as error:
        raise MarginBenchError(f"cannot write in {run_folder}: {error.strerror or error}") from None
    result = spice.run(deck, run_folder, header_text, expect=("vsw", "vsw_last"), ngspice=ngspice)
    vsw = levels.switching_point(result["vsw"], result["vsw_last"], f"{cell} in {run_folder}")
    return figures(vsw, vmid, vdd, literal)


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
