import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axtern import characterise, count, definition, levels, margin, spice, tdpl
from axtern.cells import CellError, library_cells, read_macro, read_text
from axtern.liberty_reader import Group, LibertyError, arcs, parse

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make datasheet"
SWEEP_STEP = 0.0025             # share of VDD a DC step, 4.5 mV at tt
PLOT_WIDTH, PLOT_HEIGHT, PLOT_MARGIN = 480, 360, 48
COLOURS = {"tt": "#1f5fa8", "ss": "#c0392b", "ff": "#2e8b57", "sf": "#8e44ad", "fs": "#d68910"}


class DatasheetError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str


@dataclass
class Sheet:
    cell: str
    description: str
    sites: int
    width: float
    height: float
    area: float
    transistors: object          # a count, or why there is none
    pins: list
    model: object
    corners: list
    liberty: dict = field(default_factory=dict)       # corner: the cell's Liberty group
    currents: dict = field(default_factory=dict)      # corner: [(state, VPWR nA, VMID nA)]
    transfer: dict = field(default_factory=dict)      # corner: (VMID, switching point, [(vin, vout)])


# SOURCES
def description(cell, root=ROOT):
    try:
        return definition.cell(cell, root / "cells").description
    except definition.DefinitionError as error:
        raise DatasheetError(str(error)) from None


def lef_pins(path):
    try:
        text = read_text(path)
        read_macro(text, str(path))
    except CellError as error:
        raise DatasheetError(str(error)) from None
    pins = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            current = Pin(words[1], "", "")
            pins.append(current)
        elif current and words[:1] == ["DIRECTION"]:
            current.direction = words[1].lower()
        elif current and words[:1] == ["USE"]:
            current.use = words[1].lower()
        elif words[:1] == ["END"] and current and words[1:] == [current.name]:
            current = None
    return pins


def liberty_cells(root, corners):
    """Each corner's parsed Liberty library, read from the committed lib/ files."""
    libraries = {}
    for name in corners:
        corner = levels.corner(name)
        path = root / "lib" / f"axtern__{levels.lib_corner(corner)}.lib"
        try:
            libraries[name] = parse(path.read_text())
        except OSError as error:
            raise DatasheetError(f"{path}: unreadable ({error.strerror})") from None
        except LibertyError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return libraries


def static_currents(cell_model, log_path):
    """Supply currents of every static input state, in nA drawn, from the characteriser's operating points."""
    try:
        log = log_path.read_text()
    except OSError as error:
        raise DatasheetError(f"{log_path}: unreadable ({error.strerror}); run make cells") from None
    try:
        _, leaks = characterise.parse_log(log, str(log_path))
    except characterise.CharacteriseError as error:
        raise DatasheetError(str(error)) from None
    rows = []
    for number, state in enumerate(characterise.states(cell_model)):
        if number not in leaks:
            raise DatasheetError(f"{log_path}: no operating point for state {number}")
        ipwr, imid = leaks[number][:2]
        rows.append((state, -ipwr * 1e9 + 0.0, -imid * 1e9 + 0.0))
    if len(leaks) != len(rows):
        raise DatasheetError(f"{log_path}: {len(leaks)} operating points for {len(rows)} states")
    return rows


# TRANSFER CURVES
def transfer_deck(cell, ports):
    wiring = {"VPWR": "vpwr", "VPB": "vpwr", "VMID": "vmid", "VGND": "0", "VNB": "0", "A": "a", "Y": "y"}
    unknown = [port for port in ports if port not in wiring]
    if unknown:
        raise DatasheetError(f"{cell}: port {unknown[0]} has no place in the transfer deck")
    return "\n".join([
        f"axtern {cell} DC transfer curve",
        ".include corner.spice",
        ".include cell.spice",
        ".option gmin=1e-15",
        "vpwr vpwr 0 {vdd}",
        "vmid vmid 0 {vmid}",
        "vfraction fraction 0 0",
        "ein a 0 fraction 0 {vdd}",
        "ehalf half 0 vpwr 0 0.5",
        f"xdut {' '.join(wiring[port] for port in ports)} {cell}",
        ".control",
        f"dc vfraction 0 1 {SWEEP_STEP}",
        "meas dc vsw find v(a) when v(y)=v(half) cross=1",
        "wrdata transfer.txt v(y)",
        ".endc",
        ".end",
        "",
    ])


def sweep(cell, netlist, corner_name, folder):
    """Input and output voltages of a literal swept from 0 to VDD, with VMID and its switching point."""
    corner = levels.corner(corner_name)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DatasheetError(f"{netlist}: unreadable ({error.strerror}); run make cells") from None
    ports = spice.subckt_ports(text, cell, str(netlist))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(text)
    deck = folder / "transfer.sp"
    deck.write_text(transfer_deck(cell, ports))
    (folder / "transfer.txt").unlink(missing_ok=True)
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    figures = spice.run(deck, folder, header, expect=("vsw",))
    points = read_sweep(folder / "transfer.txt", corner.vdd)
    return corner.vmid, figures["vsw"], points


def read_sweep(path, vdd):
    points = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: no sweep written ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            fraction, vout = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}:{number}: unreadable sweep line") from None
        points.append((fraction * vdd, vout))
    if len(points) < 2:
        raise DatasheetError(f"{path}: the sweep has {len(points)} points")
    return points


def transfer_svg(cell, curves):
    """An SVG of each corner's curve, with VMID dashed and the switching point marked."""
    top = max(max(vin for vin, _ in points) for _, _, points in curves.values())
    inner_width = PLOT_WIDTH - 2 * PLOT_MARGIN
    inner_height = PLOT_HEIGHT - 2 * PLOT_MARGIN

    def x(volts):
        return PLOT_MARGIN + volts / top * inner_width

    def y(volts):
        return PLOT_HEIGHT - PLOT_MARGIN - volts / top * inner_height

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT_WIDTH}" height="{PLOT_HEIGHT}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{PLOT_WIDTH}" height="{PLOT_HEIGHT}" fill="white"/>',
             f'<text x="{PLOT_WIDTH / 2:.0f}" y="18" text-anchor="middle" font-size="13">{cell} DC transfer</text>']

    # AXES
    bottom, left = PLOT_HEIGHT - PLOT_MARGIN, PLOT_MARGIN
    parts.append(f'<polyline points="{left},{PLOT_MARGIN} {left},{bottom} {PLOT_WIDTH - PLOT_MARGIN},{bottom}" '
                 'fill="none" stroke="black"/>')
    step = 0.2
    for k in range(int(top / step + 1e-9) + 1):
        volts = k * step
        parts.append(f'<text x="{x(volts):.1f}" y="{bottom + 14}" text-anchor="middle">{volts:.1f}</text>')
        parts.append(f'<text x="{left - 4}" y="{y(volts) + 4:.1f}" text-anchor="end">{volts:.1f}</text>')
    parts.append(f'<text x="{PLOT_WIDTH / 2:.0f}" y="{PLOT_HEIGHT - 10}" text-anchor="middle">A (V)</text>')
    parts.append(f'<text x="14" y="{PLOT_HEIGHT / 2:.0f}" transform="rotate(-90 14 {PLOT_HEIGHT / 2:.0f})" '
                 'text-anchor="middle">Y (V)</text>')

    # CURVES
    for index, (corner, (vmid, vsw, points)) in enumerate(curves.items()):
        colour = COLOURS.get(corner, "black")
        curve = " ".join(f"{x(vin):.1f},{y(vout):.1f}" for vin, vout in points)
        vout_at_vsw = points[-1][0] / 2
        parts += [f'<polyline points="{curve}" fill="none" stroke="{colour}" stroke-width="1.5"/>',
                  f'<line x1="{x(vmid):.1f}" y1="{PLOT_MARGIN}" x2="{x(vmid):.1f}" y2="{bottom}" '
                  f'stroke="{colour}" stroke-dasharray="4 3"/>',
                  f'<circle cx="{x(vsw):.1f}" cy="{y(vout_at_vsw):.1f}" r="3.5" fill="{colour}"/>',
                  f'<text x="{PLOT_WIDTH - PLOT_MARGIN - 4}" y="{PLOT_MARGIN + 14 * (index + 1)}" '
                  f'text-anchor="end" fill="{colour}">{corner}: VMID {vmid:.3f} V, switches at {vsw:.3f} V</text>']
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# FACTS OF ONE CELL
def gather(cell, root, corners, libraries, build):
    lef = root / "lef" / f"{cell}.lef"
    try:
        macro = read_macro(read_text(lef), str(lef))
        model = characterise.cell_model(cell, root / "cells")
    except (CellError, characterise.CharacteriseError) as error:
        raise DatasheetError(str(error)) from None

    # A netlist that the counter refuses gets the reason on its page instead. The page names the
    # netlist as build/cells, because the committed page must not depend on the checkout.
    try:
        transistors = count.count_file(build / "cells" / f"{cell}.spice", cell)
    except count.CountError as error:
        reason = str(error).replace(f"{build}/", "build/")
        transistors = f"not counted ({reason})"
        print(f"axtern.datasheet: {cell}: transistors not counted ({reason})", file=sys.stderr)

    sheet = Sheet(cell, description(cell, root), macro.sites, macro.width, macro.height,
                  macro.width * macro.height, transistors, lef_pins(lef), model, list(corners))
    for corner in corners:
        try:
            sheet.liberty[corner] = libraries[corner].one("cell", cell)
        except LibertyError as error:
            raise DatasheetError(f"{corner} Liberty: {error}") from None
        sheet.currents[corner] = static_currents(model, build / "char" / "runs" / f"{cell}.{corner}" / spice.LOG_NAME)
        if cell in margin.LITERALS:
            try:
                sheet.transfer[corner] = sweep(cell, build / "extracted" / f"{cell}.spice", corner,
                                               build / "datasheet" / "runs" / f"{cell}.{corner}")
            except (spice.SpiceError, levels.LevelsError) as error:
                raise DatasheetError(f"{cell} at {corner}: {error}") from None
    return sheet


# PAGES
def figure(value, digits=4):
    return f"{value:.{digits}g}"


def state_text(state, pins):
    return " ".join(f"{pin}={state[pin]}" for pin in pins) or "none"


def function_text(model):
    if not model.outputs:
        return "none"
    return ", ".join(f"{pin} = {function}" if function else f"{pin} at level 1" for pin, function in model.outputs.items())


def page_text(sheet):
    model = sheet.model
    partners = {pin: partner for pin, partner in model.complements.items()}
    for pin, partner in list(partners.items()):
        partners.setdefault(partner, pin)
    lines = [f"<!-- Generated by `{COMMAND}` from cells/{sheet.cell}/{sheet.cell}.toml, lef/{sheet.cell}.lef, "
             f"lib/ and the characterisation runs; do not edit. -->",
             f"# {sheet.cell}", "", sheet.description, "",
             "| function (Liberty, inputs at levels 0 and 2) | sites | size (um) | area (um2) | transistors |",
             "|---|---|---|---|---|",
             f"| {function_text(model)} | {sheet.sites} | {sheet.width:.2f} x {sheet.height:.2f} "
             f"| {figure(sheet.area)} | {sheet.transistors} |", ""]

    # TRUTH TABLE
    if model.network is not None:
        inputs, outputs = list(model.inputs), list(model.outputs)
        lines += ["## Truth table", "",
                  "Levels as the evaluator gives them, which the truth bench holds the extracted cell to.", "",
                  "| " + " | ".join(inputs + outputs) + " |", "|---" * (len(inputs) + len(outputs)) + "|"]
        for state in characterise.states(model):
            result = tdpl.evaluate(model.network, state)
            lines.append("| " + " | ".join(str(state[pin]) for pin in inputs)
                         + (" | " if inputs else "") + " | ".join(str(result[pin]) for pin in outputs) + " |")
        lines.append("")

    # PINS
    corners = sheet.corners
    lines += ["## Pins", "",
              "| pin | direction | use | complement | "
              + " | ".join(f"C {corner} rise/fall (fF)" for corner in corners) + " |",
              "|---|---|---|---|" + "---|" * len(corners)]
    for pin in sheet.pins:
        capacitances = []
        for corner in corners:
            groups = sheet.liberty[corner].find("pin", pin.name)
            attributes = groups[0].attributes if groups else {}
            if "rise_capacitance" in attributes:
                capacitances.append(f"{float(attributes['rise_capacitance']) * 1000:.3f} / "
                                    f"{float(attributes['fall_capacitance']) * 1000:.3f}")
            else:
                capacitances.append("")
        lines.append(f"| {pin.name} | {pin.direction} | {pin.use} | {partners.get(pin.name, '')} | "
                     + " | ".join(capacitances) + " |")
    lines.append("")

    # TIMING
    timing = {corner: arcs(_library_of(sheet.liberty[corner]), sheet.cell) for corner in corners}
    if any(timing.values()):
        i, j = characterise.CENTRE
        sample = next(iter(next(table for table in timing.values() if table).values()))
        slew, load = sample["cell_rise"][0][i], sample["cell_rise"][1][j]
        lines += ["## Timing", "",
                  f"Delay and slew at an input slew of {figure(slew)} ns and a load of {figure(load * 1000)} fF, "
                  "the centre of the Liberty grid. Each figure is the worst over every pair of input levels.", "",
                  "| arc | sense | corner | rise delay (ns) | fall delay (ns) | rise slew (ns) | fall slew (ns) |",
                  "|---|---|---|---|---|---|---|"]
        for corner in corners:
            for (related, out), tables in sorted(timing[corner].items()):
                values = [tables[name][2][i][j] for name in ("cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition")]
                lines.append(f"| {related} to {out} | {tables['sense']} | {corner} | "
                             + " | ".join(figure(value) for value in values) + " |")
        lines.append("")

    # LEAKAGE
    lines += ["## Leakage", "",
              "Liberty leakage power of the states whose inputs are all at levels 0 and 2.", "",
              "| when | " + " | ".join(f"{corner} (nW)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    conditions = {}
    for corner in corners:
        group = sheet.liberty[corner]
        entries = [(entry.attributes.get("when"), entry.attributes.get("value")) for entry in group.find("leakage_power")]
        if not entries:
            entries = [("cell", group.attributes.get("cell_leakage_power"))]
        for condition, value in entries:
            if value is None:
                raise DatasheetError(f"{sheet.cell} at {corner}: a leakage entry has no value")
            conditions.setdefault(condition, {})[corner] = float(value)
    for condition, values in conditions.items():
        lines.append(f"| `{condition}` | " + " | ".join(figure(values.get(corner, float('nan')))
                                                      for corner in corners) + " |")
    lines += ["", "## Static current", "",
              "Current drawn from each supply with the inputs held at every level, from the characteriser's "
              "operating points of the extracted cell. Complement pins sit at 2 minus their pair, and the current "
              "that the input sources carry is not counted.", "",
              "| inputs | " + " | ".join(f"{corner} VPWR (nA) | {corner} VMID (nA)" for corner in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for index, (state, _, _) in enumerate(sheet.currents[corners[0]]):
        cells = []
        for corner in corners:
            other_state, vpwr, vmid = sheet.currents[corner][index]
            if other_state != state:
                raise DatasheetError(f"{sheet.cell}: the corners list their states in different orders")
            cells += [figure(vpwr, 3), figure(vmid, 3)]
        lines.append(f"| {state_text(state, model.inputs)} | " + " | ".join(cells) + " |")
    lines.append("")

    # PICTURES
    lines += ["## Pictures", ""]
    if sheet.transfer:
        points = ", ".join(f"{figure(vsw * 1000)} mV at {corner} (VMID {figure(vmid * 1000)} mV)"
                           for corner, (vmid, vsw, _) in sheet.transfer.items())
        lines += [f"The DC transfer curve switches at {points}.", "",
                  f"![{sheet.cell} DC transfer]({sheet.cell}.transfer.svg)", ""]
    lines += [f"![{sheet.cell} layout]({sheet.cell}.png)", ""]
    return "\n".join(lines)


def _library_of(cell_group):
    """A one-cell library around a cell group, so that the reader's arcs() can take it."""
    return Group("library", "", groups=[cell_group])


def index_text(sheets):
    lines = [f"<!-- Generated by `{COMMAND}` from cells/*/NAME.toml and lef/; do not edit. -->",
             "# Cells", "",
             "| cell | description | sites | area (um2) | transistors | pins |", "|---|---|---|---|---|---|"]
    for sheet in sheets:
        pins = " ".join(pin.name for pin in sheet.pins)
        lines.append(f"| [{sheet.cell}]({sheet.cell}.md) | {sheet.description} | {sheet.sites} "
                     f"| {figure(sheet.area)} | {sheet.transistors} | {pins} |")
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.datasheet")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", default="tt ss")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--root", type=Path, default=ROOT, help="the tree whose cells/, lef/ and lib/ are read")
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split()
        if not corners:
            raise DatasheetError("no corners")
        cells = library_cells(args.root / "cells")
        libraries = liberty_cells(args.root, corners)
        sheets = [gather(cell, args.root, corners, libraries, args.build) for cell in cells]
        pages = {f"{sheet.cell}.md": page_text(sheet) for sheet in sheets}
        pages["index.md"] = index_text(sheets)
        for sheet in sheets:
            if sheet.transfer:
                pages[f"{sheet.cell}.transfer.svg"] = transfer_svg(sheet.cell, sheet.transfer)
        args.out.mkdir(parents=True, exist_ok=True)
        for name, text in pages.items():
            (args.out / name).write_text(text)
    except (DatasheetError, CellError, levels.LevelsError, spice.SpiceError, LibertyError, OSError) as error:
        print(f"axtern.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheets: {len(sheets)} cells at {', '.join(corners)} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
