import argparse
import itertools
import subprocess
import sys
from pathlib import Path

from axtern import levels, spice, tdpl, truth

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "lane_truth"

LANE = "axt_lane"
PARK = "axt_park_1"
PRODUCT = "axt_mul3_1"
SUPPLY_PINS = ("VGND", "VMID", "VNB", "VPB", "VPWR")
BODY_PINS = ("VNB", "VPB")      # absent from a cell with taps of its own, such as axt_mul3_1
VECTORS_PER_DECK = 6
PORTS = ("K", "KN", "X", "XN", "PARK", "PARKN", "SLEEP", "SLEEPN", *SUPPLY_PINS, "Y", "YN")

# One lane as block/lane.v wires it: K and X each through a park cell, the parked X on the product's
# passed pair and the parked K on its literal pair.
WIRING = {
    "park_k": (PARK, {"A": "K", "AN": "KN", "P": "PARK", "PN": "PARKN", "SLEEP": "SLEEP",
                      "SLEEPN": "SLEEPN", "Y": "k_parked", "YN": "kn_parked"}),
    "park_x": (PARK, {"A": "X", "AN": "XN", "P": "PARK", "PN": "PARKN", "SLEEP": "SLEEP",
                      "SLEEPN": "SLEEPN", "Y": "x_parked", "YN": "xn_parked"}),
    "product": (PRODUCT, {"A": "x_parked", "AN": "xn_parked", "B": "k_parked", "BN": "kn_parked",
                          "Y": "Y", "YN": "YN"}),
}


class LaneTruthError(Exception):
    pass


def wiring(product):
    return {name: (product if master == PRODUCT else master, pins) for name, (master, pins) in WIRING.items()}


# REFERENCE

def reference(product=PRODUCT):
    """The lane's truth table from the evaluator: every K, X and park level, awake and asleep."""
    park = tdpl.cell(PARK).network
    multiply = tdpl.cell(product).network
    table = []
    for k, x, park_level, sleep in itertools.product(tdpl.LEVELS, tdpl.LEVELS, tdpl.LEVELS, tdpl.BINARY_LEVELS):
        common = {"P": park_level, "PN": 2 - park_level, "SLEEP": sleep, "SLEEPN": 2 - sleep}
        k_parked = tdpl.evaluate(park, {"A": k, "AN": 2 - k, **common})
        x_parked = tdpl.evaluate(park, {"A": x, "AN": 2 - x, **common})
        out = tdpl.evaluate(multiply, {"A": x_parked["Y"], "AN": x_parked["YN"],
                                       "B": k_parked["Y"], "BN": k_parked["YN"]})
        vector = {"K": k, "KN": 2 - k, "X": x, "XN": 2 - x, "PARK": park_level, "PARKN": 2 - park_level,
                  "SLEEP": sleep, "SLEEPN": 2 - sleep}
        table.append((vector, {"Y": out["Y"], "YN": out["YN"]}))
    return table


# NETLIST AND MODEL

def lane_netlist(netlists, product=PRODUCT):
    """SPICE text of the lane: the extracted cells and a subcircuit that joins them by port name.

    ``netlists`` maps each master to its extracted netlist text.
    """
    lines = []
    for master in (PARK, product):
        if master not in netlists:
            raise LaneTruthError(f"no netlist given for {master}")
        lines.append(netlists[master].rstrip())
    lines += ["", f".subckt {LANE} {' '.join(PORTS)}"]
    for name, (master, pins) in wiring(product).items():
        ports = spice.subckt_ports(netlists[master], master, master)
        nets = {**{pin: pin for pin in SUPPLY_PINS}, **pins}
        unknown = [port for port in ports if port not in nets]
        unused = [pin for pin in nets if pin not in ports and pin not in BODY_PINS]
        if unknown or unused:
            raise LaneTruthError(f"{master}: ports {ports} do not match the lane's wiring "
                                 f"(unwired {unknown}, absent {unused})")
        lines.append(f"x{name} {' '.join(nets[port] for port in ports)} {master}")
    lines += [".ends", ""]
    return "\n".join(lines)


def lane_model(product=PRODUCT, cells=CELLS):
    """Verilog text of the lane: the cells' own models and a structural module over them."""
    texts = []
    for master in (PARK, product):
        path = Path(cells) / master / f"{master}.v"
        if not path.is_file():
            raise LaneTruthError(f"no Verilog model {path}")
        texts.append(path.read_text().rstrip())
    ports = [port for port in PORTS if port not in SUPPLY_PINS]
    lines = [*texts, "", f"module {LANE} ({', '.join(ports)});",
             f"  input {', '.join(ports[:-2])};", "  output Y, YN;",
             "  wire k_parked, kn_parked, x_parked, xn_parked;"]
    for name, (master, pins) in wiring(product).items():
        lines.append(f"  {master} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# RUN

def simulate(netlists, header, folder, vdd, vmid, product=PRODUCT, cells=CELLS, ngspice="ngspice"):
    """Run every lane vector from both other output levels; return truth's Vectors."""
    table, inputs, outputs = truth.reference(LANE, reference(product))
    model = Path(folder) / "verilog" / f"{LANE}.v"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(lane_model(product, cells))
    verilog = truth.run_verilog(LANE, model, table, inputs, outputs, model.parent)

    # One deck of all 108 lane copies did not finish in ngspice's 900 s, so the vectors go in groups.
    netlist = lane_netlist(netlists, product)
    vectors = []
    for first in range(0, len(table), VECTORS_PER_DECK):
        part = slice(first, first + VECTORS_PER_DECK)
        text, expect = truth.deck(LANE, list(PORTS), table[part], inputs, outputs, vdd, vmid)
        run_folder = Path(folder) / f"spice_{first // VECTORS_PER_DECK}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "cell.spice").write_text(netlist)
        source = run_folder.parent / f"{run_folder.name}.sp"
        source.write_text(text)
        figures = spice.run(source, run_folder, header, expect=expect, ngspice=ngspice)
        vectors += truth.collect(figures, table[part], outputs, vdd, vmid, verilog[part])
    return vectors


def read_netlists(folder=EXTRACTED, product=PRODUCT):
    netlists = {}
    for master in (PARK, product):
        path = Path(folder) / f"{master}.spice"
        if not path.is_file():
            raise LaneTruthError(f"no extracted netlist {path}; run `signoff extract signoff/axtern.toml {master}`")
        netlists[master] = path.read_text()
    return netlists


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.lane_truth")
    parser.add_argument("--corner", required=True, help="a corner of tech/levels.toml")
    args = parser.parse_args(argv)
    try:
        corner = levels.corner(args.corner)
        header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
        vectors = simulate(read_netlists(), header, BUILD / args.corner, corner.vdd, corner.vmid)
        figures = truth.summary(vectors, corner.vdd, corner.vmid)
    except (LaneTruthError, truth.TruthError, tdpl.EvaluationError, levels.LevelsError, spice.SpiceError,
            OSError, subprocess.TimeoutExpired) as error:
        print(f"axtern.lane_truth: {error}", file=sys.stderr)
        return 1
    print(f"lane at {args.corner}: VDD {corner.vdd:g} V, VMID {corner.vmid:g} V")
    print(truth.table_text(vectors, ["Y", "YN"], corner.vdd, corner.vmid))
    print(f"vectors_wrong = {figures['vectors_wrong']}")
    print(f"swing_err_pct = {figures['swing_err_pct']:.6g}")
    print(f"static_ua = {figures['static_ua']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
