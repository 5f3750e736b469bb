import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axtern import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "pullup.sp"
BUILD = ROOT / "build" / "study" / "pullup"
POINTS = {"ss_85": ("ss", 85, 1.6), "tt_85": ("tt", 85, 1.8), "ss_100": ("ss", 100, 1.6)}
FIGURES = ("hvt_15_pa", "svt_15_pa", "ratio_15", "hvt_35_pa", "svt_35_pa", "ratio_35")


class StudyError(Exception):
    pass


def run(point, folder=None):
    """Return the pull-up figures at one process and temperature point."""
    if point not in POINTS:
        raise StudyError(f"unknown point {point!r}; known: {', '.join(POINTS)}")
    process, temp, vdd = POINTS[point]
    folder = Path(folder or BUILD / point)
    return spice.run(DECK, folder, spice.header(process, temp, {"vdd": vdd}), expect=FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/conb/pullup.py")
    parser.add_argument("points", nargs="*", default=list(POINTS))
    args = parser.parse_args(argv)
    try:
        results = {point: run(point) for point in args.points}
    except (StudyError, spice.SpiceError) as error:
        print(f"pullup.py: {error}", file=sys.stderr)
        return 1
    print("| point | L (um) | hvt (pA) | pfet_01v8 (pA) | ratio |")
    print("|---|---|---|---|---|")
    for point, figures in results.items():
        for length in ("15", "35"):
            print(f"| {point.replace('_', ' ')} C | 0.{length} | {figures[f'hvt_{length}_pa']:.3g} "
                  f"| {figures[f'svt_{length}_pa']:.3g} | {figures[f'ratio_{length}']:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
