import argparse
import re
import sys
from pathlib import Path

from axtern import bench, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ant" / "leak.sp"
CELL = "axt_ant_1"
PIN = "DIODE"
DIODE_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"
LARGEST_AREA_UM2 = 100.0        # anything larger is a netlist in other units


class AntennaError(Exception):
    """A netlist or run that gives no trustworthy diode area or leakage."""


def subckt_lines(text, cell):
    """Return the device lines of ``.subckt cell``, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise AntennaError(f"the netlist holds {len(starts)} subcircuits {cell}, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise AntennaError(f"subcircuit {cell} has no .ends")


def diode_area_um2(text, cell=CELL, pin=PIN):
    """Return the summed area of the kit diodes whose cathode is ``pin``; refuses a netlist with none."""
    total = 0.0
    found = 0
    for line in subckt_lines(text, cell):
        words = line.split()
        if DIODE_MODEL not in words:
            continue
        nodes = words[1:words.index(DIODE_MODEL)]
        if len(nodes) != 2:
            raise AntennaError(f"diode {words[0]} has {len(nodes)} nodes: {line}")
        if nodes[1] != pin:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            area = float(params["area"])
        except (KeyError, ValueError):
            raise AntennaError(f"diode {words[0]} has no readable area: {line}") from None
        if not 0 < area < LARGEST_AREA_UM2:
            raise AntennaError(f"diode {words[0]} area {area:g} is not an area in um2")
        total += area
        found += 1
    if not found:
        raise AntennaError(f"no {DIODE_MODEL} in {cell} has its cathode on {pin}")
    return total


def measure(setting):
    """Return the diode area and the leakage at levels 1 and 2 of the netlist that sign-off gives."""
    text = bench.read_text(setting.netlist)
    area = diode_area_um2(text)
    folder = setting.folder / "antenna"
    try:
        folder.mkdir(exist_ok=True)
        (folder / "cell.spice").write_text(text)
    except OSError as error:
        raise AntennaError(f"cannot write in {folder}: {error.strerror or error}") from None
    leakage = spice.run(DECK, folder, setting.header_text, expect=("leak_2_pa", "leak_1_pa"))
    return figures(area, leakage)


def figures(area, leakage):
    """Return the bench figures: the area, each level's leakage and the larger of the two."""
    return {"diode_area_um2": area, "leak_2_pa": leakage["leak_2_pa"], "leak_1_pa": leakage["leak_1_pa"],
            "leak_pa": max(leakage["leak_2_pa"], leakage["leak_1_pa"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.antenna")
    parser.add_argument("--signoff", action="store_true", required=True,
                        help="run as a sign-off bench on the netlist and corner that signoff gives")
    parser.parse_args(argv)

    try:
        figures = measure(bench.signoff_setting())
    except (AntennaError, bench.BenchError, spice.SpiceError) as error:
        print(f"axtern.antenna: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
