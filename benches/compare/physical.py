import argparse
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "kit.sp"
BUILD = ROOT / "build" / "compare"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = {"tt": ("tt", 25, 1.8), "ss": ("ss", 100, 1.6)}   # the sign-off corners
FIGURES = ("decap_ff", "decap_leak_pa", "diode_leak_pa")


class CompareError(Exception):
    pass


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / KIT_NETLIST
    if not root or not path.is_file():
        raise CompareError(f"no sky130_fd_sc_hd netlist at {path}")
    return path


def run(corner, folder=None):
    """Return the kit cells' figures at one sign-off corner."""
    if corner not in CORNERS:
        raise CompareError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, temp, vdd = CORNERS[corner]
    source = kit_netlist()
    folder = Path(folder or BUILD / corner)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, folder / "kit.spice")
    return spice.run(DECK, folder, spice.header(process, temp, {"vdd": vdd}), expect=FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/compare/physical.py")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        results = {corner: run(corner) for corner in args.corners}
    except (CompareError, spice.SpiceError) as error:
        print(f"physical.py: {error}", file=sys.stderr)
        return 1
    print("| corner | decap_4 VPWR-VGND (fF) | decap_4 VPWR current (pA) | diode_2 at VDD (pA) |")
    print("|---|---|---|---|")
    for corner, figures in results.items():
        print(f"| {corner} | {figures['decap_ff']:.4g} | {figures['decap_leak_pa']:.4g} "
              f"| {figures['diode_leak_pa']:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
