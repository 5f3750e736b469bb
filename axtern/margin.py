import argparse
import math
import os
import re
import sys
from pathlib import Path

from axtern import levels, spice

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "levels"

LITERALS = {
    "axt_nti_1": ("nti", BENCHES / "nti_cell.sp"),
    "axt_pti_1": ("pti", BENCHES / "pti_cell.sp"),
}

SIGNOFF_KEYS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VMID")
SUPPLY_TOLERANCE_V = 0.0001     # environment against header, the 0.1 mV that VMID is written to


class MarginBenchError(Exception):
    pass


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


def check_supplies(vdd, vmid):
    """Raise MarginBenchError unless VDD is a positive number and VMID lies between 0 and VDD."""
    for name, value in (("VDD", vdd), ("VMID", vmid)):
        if not math.isfinite(value):
            raise MarginBenchError(f"{name} = {value} V is not a finite number")
    if vdd <= 0:
        raise MarginBenchError(f"VDD = {vdd:g} V is not a positive supply")
    if not 0 < vmid < vdd:
        raise MarginBenchError(f"VMID = {vmid:g} V does not lie between 0 and VDD = {vdd:g} V")


def signoff_environment():
    missing = [key for key in SIGNOFF_KEYS if not os.environ.get(key)]
    if missing:
        raise MarginBenchError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vmid = float(os.environ["SIGNOFF_VMID"])
    except ValueError as error:
        raise MarginBenchError(f"unreadable supply from signoff: {error}") from None
    check_supplies(vdd, vmid)
    return (Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_DIR"]), vdd, vmid)


def _text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MarginBenchError(f"{path} does not exist") from None
    except UnicodeDecodeError:
        raise MarginBenchError(f"{path} is not a text file") from None
    except OSError as error:
        raise MarginBenchError(f"{path} cannot be read: {error.strerror}") from None


def header_supplies(text, where):
    """Return VDD and VMID from a header's ``.param vdd`` and ``.param vmid``."""
    params = spice.header_params(text)
    supplies = []
    for name in ("vdd", "vmid"):
        if name not in params:
            raise MarginBenchError(f"{where} has no .param {name}")
        try:
            supplies.append(float(params[name]))
        except ValueError:
            raise MarginBenchError(f"{where}: .param {name} = {params[name]} is not a number") from None
    return tuple(supplies)


def measure(cell, netlist, header, folder, vdd, vmid):
    """Return the margins of a literal cell's netlist at the supplies given, which must
    agree with the header's within SUPPLY_TOLERANCE_V.  Nothing is written before the
    inputs have been checked."""
    if cell not in LITERALS:
        raise MarginBenchError(f"{cell} is not a literal cell; known: {', '.join(LITERALS)}")
    literal, deck = LITERALS[cell]
    netlist_text = _text(netlist)
    header_text = _text(header)
    if not re.search(rf"^\s*\.subckt\s+{cell}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        raise MarginBenchError(f"{netlist} has no subcircuit {cell}")

    check_supplies(vdd, vmid)
    for name, given, written in zip(("VDD", "VMID"), (vdd, vmid),
                                    header_supplies(header_text, header)):
        if abs(given - written) > SUPPLY_TOLERANCE_V:
            raise MarginBenchError(f"{name} = {given:g} V from signoff, but {header} sets "
                                   f"{written:g} V")
    if not folder.is_dir():
        raise MarginBenchError(f"{folder} is not a folder")

    run_folder = folder / f"margin_{cell}"
    try:
        run_folder.mkdir(exist_ok=True)
        (run_folder / "cell.spice").write_text(netlist_text)
    except OSError as error:
        raise MarginBenchError(f"cannot write in {run_folder}: {error.strerror or error}") from None
    result = spice.run(deck, run_folder, header_text, expect=("vsw", "vsw_last"))
    vsw = levels.switching_point(result["vsw"], result["vsw_last"], f"{cell} at {header.name}")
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
