import argparse
import itertools
import json
import math
import re
import sys
from pathlib import Path

from axtern import characterise, levels
from axtern.cells import CellError, read_macro
from axtern.liberty_reader import LibertyError, arcs, parse

TIMING_TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                 ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))
POWER_TABLES = (("rise_power", "rise"), ("fall_power", "fall"))
INPUT_MAX_TRANSITION = 1.5      # ns, the kit's default and the end of its slew index
MAX_LOAD_PF = 1.0               # the kit's load index ends at 0.18 pF, and one given in fF would run past this
LIBRARY_COMMAND = "python -m axtern.liberty lib --corner {corner}"
VERILOG_COMMAND = "python -m axtern.liberty verilog"


# WRITING

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return f"{value:.7g}"


def _index(values, where):
    return ", ".join(_number(value, where) for value in values)


def table_lines(name, template, grid, values, where, indent):
    """Return the lines of one 7 x 7 table; a wrong size or a non-finite entry raises."""
    slews, loads = grid
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        size = f"{len(values)} x {len(values[0]) if values else 0}"
        raise LibertyError(f"{where}: {name} is {size}, not {len(slews)} x {len(loads)}")
    pad = " " * indent
    rows = [f'{pad}        "{_index(row, f"{where} {name}")}"' for row in values]
    return ([f'{pad}{name} ("{template}") {{',
             f'{pad}    index_1("{_index(slews, where)}");',
             f'{pad}    index_2("{_index(loads, where)}");',
             f"{pad}    values("]
            + [row + (", \\" if k < len(rows) - 1 else ");") for k, row in enumerate(rows)]
            + [f"{pad}}}"])


def check_grid(grid, where):
    """Refuse an index that does not rise or that is not in ns and pF."""
    for name, values, top in (("slew", grid[0], INPUT_MAX_TRANSITION), ("load", grid[1], MAX_LOAD_PF)):
        for value in values:
            _number(value, f"{where} {name} index")
        if not values or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise LibertyError(f"{where}: the {name} index does not rise from above 0")
        if values[-1] > top:
            unit = "ns" if name == "slew" else "pF"
            raise LibertyError(f"{where}: the {name} index ends at {values[-1]:g}, past {top:g} {unit}")


def when(state, cell):
    """Return the Liberty condition of a binary state, or None for a state with a level 1."""
    if any(level == 1 for level in state.values()):
        return None
    pins = cell.inputs + tuple(cell.complements)
    return "&".join(pin if state[pin] == 2 else f"!{pin}" for pin in pins)


def reaches_level_2(cell, pin):
    """True where the evaluator drives ``pin`` to level 2 in some input state."""
    return any(cell.logic(dict(zip(cell.inputs, combination)))[pin] == 2
               for combination in itertools.product(*(cell.levels(name) for name in cell.inputs)))


BODY_PINS = frozenset({"VNB", "VPB"})


def cell_lines(cell, result, area, bodies=BODY_PINS):
    """Return the Liberty lines of one cell; ``bodies`` are the well pins it has, none for a cell with
    taps of its own."""
    where = f"{cell.name} at {result['corner']['name']}"
    grid = (result["grid"]["slew_ns"], result["grid"]["load_pf"])
    if any(len(index) != characterise.GRID_SIZE for index in grid):
        raise LibertyError(f"{where}: the grid is not the kit's {characterise.GRID_SIZE} x {characterise.GRID_SIZE}")
    lines = [f'    cell ("{cell.name}") {{', f"        area : {_number(area, where)};"]

    # LEAKAGE
    binary = [(when(entry["state"], cell), entry["power_nw"]) for entry in result["leakage"]]
    binary = [(condition, power) for condition, power in binary if condition is not None]
    if not binary:
        raise LibertyError(f"{where}: no binary state to take leakage from")
    mean = sum(power for _, power in binary) / len(binary)
    lines.append(f"        cell_leakage_power : {_number(mean, where)};")
    if cell.inputs:
        for condition, power in binary:
            lines += ["        leakage_power () {", f"            value : {_number(power, where)};",
                      f'            when : "{condition}";', "        }"]

    # SUPPLIES
    lines += ['        pg_pin ("VGND") {', '            pg_type : "primary_ground";']
    lines += ['            related_bias_pin : "VNB";'] if "VNB" in bodies else []
    lines += ['            voltage_name : "VGND";', "        }",
              '        pg_pin ("VMID") {', '            pg_type : "primary_power";',
              '            voltage_name : "VMID";', "        }"]
    if "VNB" in bodies:
        lines += ['        pg_pin ("VNB") {', '            pg_type : "pwell";',
                  '            physical_connection : "device_layer";', '            voltage_name : "VNB";', "        }"]
    if "VPB" in bodies:
        lines += ['        pg_pin ("VPB") {', '            pg_type : "nwell";',
                  '            physical_connection : "device_layer";', '            voltage_name : "VPB";', "        }"]
    lines += ['        pg_pin ("VPWR") {', '            pg_type : "primary_power";']
    lines += ['            related_bias_pin : "VPB";'] if "VPB" in bodies else []
    lines += ['            voltage_name : "VPWR";', "        }"]

    # INPUTS
    capacitance = characterise.pin_capacitance(result, cell) if cell.inputs else {}
    for pin in sorted(cell.inputs + tuple(cell.complements)):
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        lines += [f'        pin ("{pin}") {{',
                  f"            capacitance : {_number(max(rise, fall), where)};",
                  '            direction : "input";',
                  f"            fall_capacitance : {_number(fall, where)};",
                  f"            max_transition : {_number(INPUT_MAX_TRANSITION, where)};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";',
                  f"            rise_capacitance : {_number(rise, where)};",
                  "        }"]

    # OUTPUTS
    # Complement pins get timing arcs but no internal power, which would count the same edge twice.
    tables = characterise.worst_tables(result, cell) if cell.inputs else {}
    timing = characterise.with_complements(cell, tables)
    for pin, function in cell.outputs.items():
        arcs = [(related, tables[(related, out)]) for related, out in sorted(tables) if out == pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "output";']
        if function:
            lines.append(f'            function : "({function})";')
        for related, arc in arcs:
            lines += ["            internal_power () {", f'                related_pin : "{related}";']
            for name, edge_name in POWER_TABLES:
                if arc[edge_name] is None:
                    raise LibertyError(f"{where}: {related} -> {pin} has no {edge_name} edge")
                lines += table_lines(name, "power_outputs_1", grid, arc[edge_name]["energy"],
                                     where, 16)
            lines.append("            }")
        if arcs:
            slews = [value for _, arc in arcs for edge_name in ("rise", "fall")
                     for row in arc[edge_name]["slew"] for value in row]
            lines += [f"            max_capacitance : {_number(max(grid[1]), where)};",
                      f"            max_transition : {_number(max(slews), where)};"]
        ground, power = ("VGND", "VPWR") if function or reaches_level_2(cell, pin) else ("VGND", "VMID")
        lines += [f'            related_ground_pin : "{ground}";', f'            related_power_pin : "{power}";']
        for related, arc in [(related, timing[(related, out)]) for related, out in sorted(timing) if out == pin]:
            lines += ["            timing () {", f'                related_pin : "{related}";']
            for name, edge_name, kind in TIMING_TABLES:
                lines += table_lines(name, characterise.TEMPLATE, grid, arc[edge_name][kind], where, 16)
            lines += [f'                timing_sense : "{arc["sense"]}";',
                      '                timing_type : "combinational";', "            }"]
        lines.append("        }")
    lines.append("    }")
    return lines


def library_text(corner, results, areas, command, bodies=None):
    """Return a whole Liberty library for one corner from characterisation results.

    ``bodies`` maps a cell to its well pins; a cell it leaves out has both.
    """
    bodies = bodies or {}
    name = levels.lib_corner(corner)
    where = f"axtern__{name}"
    if not results:
        raise LibertyError(f"{where}: no cells")
    grid = None
    for result in results:
        if result["corner"]["name"] != corner.name:
            raise LibertyError(f"{result['cell']}: characterised at {result['corner']['name']}, not {corner.name}")
        for key in ("vdd", "vmid"):
            _number(result[key], f"{result['cell']} {key}")
            if abs(result[key] - getattr(corner, key)) > 1e-9:
                raise LibertyError(f"{result['cell']}: {key} {result[key]} differs from the corner's")
        cell_grid = (result["grid"]["slew_ns"], result["grid"]["load_pf"])
        check_grid(cell_grid, result["cell"])
        if grid is not None and cell_grid != grid:
            raise LibertyError(f"{result['cell']}: its grid differs from the other cells'")
        grid = cell_grid
    cells = ", ".join(result["cell"] for result in results)
    vdd, vmid = _number(corner.vdd, where), _number(corner.vmid, where)
    ones = ", ".join(str(k) for k in range(1, characterise.GRID_SIZE + 1))
    lines = [
        f"/* Generated by `{command}` from the extracted {cells} and tech/levels.toml; do not edit. */",
        f'library ("{where}") {{',
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0000000000, "pf");',
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        "    default_inout_pin_cap : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        f"    default_max_transition : {_number(INPUT_MAX_TRANSITION, where)};",
        f'    default_operating_conditions : "{name}";',
        f'    operating_conditions ("{name}") {{',
        f"        voltage : {vdd};",
        "        process : 1;",
        f"        temperature : {_number(corner.temp, where)};",
        '        tree_type : "balanced_tree";',
        "    }",
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{ones}");',
        f'        index_2("{ones}");',
        "    }",
        f'    lu_table_template ("{characterise.TEMPLATE}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{ones}");',
        f'        index_2("{ones}");',
        "    }",
        '    voltage_map("VGND", 0);',
        f'    voltage_map("VMID", {vmid});',
        '    voltage_map("VNB", 0);',
        f'    voltage_map("VPB", {vdd});',
        f'    voltage_map("VPWR", {vdd});',
        "    input_threshold_pct_fall : 50;",
        "    input_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    slew_derate_from_library : 1;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    nom_process : 1;",
        f"    nom_temperature : {_number(corner.temp, where)};",
        f"    nom_voltage : {vdd};",
    ]
    for result in results:
        cell = characterise.cell_model(result["cell"])
        if result["cell"] not in areas:
            raise LibertyError(f"{result['cell']}: no area")
        lines += cell_lines(cell, result, areas[result["cell"]], bodies.get(result["cell"], BODY_PINS))
    lines += ["}", ""]
    return "\n".join(lines)


# VERILOG

def specify_delays(libraries, cell_name, point=characterise.CENTRE):
    """Return {(related, output): (rise ns, fall ns)}, the worst of the libraries at one grid point."""
    delays = {}
    for library in libraries:
        for key, tables in arcs(library, cell_name).items():
            rise = tables["cell_rise"][2][point[0]][point[1]]
            fall = tables["cell_fall"][2][point[0]][point[1]]
            old = delays.get(key, (-math.inf, -math.inf))
            delays[key] = (max(old[0], rise), max(old[1], fall))
    counts = {len(arcs(library, cell_name)) for library in libraries}
    if len(counts) != 1:
        raise LibertyError(f"{cell_name}: the libraries have different arcs")
    return delays


def verilog_text(model_text, cell_name, delays, command, sources):
    """Return the hand-written model with a specify block of ``delays`` before endmodule."""
    if model_text.count("endmodule") != 1:
        raise LibertyError(f"{cell_name}: the model must hold exactly one endmodule")
    if re.search(r"\bspecify\b", model_text):
        raise LibertyError(f"{cell_name}: the hand-written model already has a specify block")
    if not re.search(rf"\bmodule\s+{re.escape(cell_name)}\b", model_text):
        raise LibertyError(f"the model does not define module {cell_name}")
    block = ""
    if delays:
        lines = ["", "  specify"]
        for (related, output), (rise, fall) in sorted(delays.items()):
            lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines += ["  endspecify"]
        block = "\n".join(lines) + "\n"
    head, tail = model_text.split("endmodule")
    marker = f"// Generated by `{command}` from {sources}; do not edit.\n"
    return marker + head + block + "endmodule" + tail


# LEAKAGE NOTE

LEAKAGE_COMMAND = "python -m axtern.liberty leakage"


def leakage_text(results, command=LEAKAGE_COMMAND):
    """Return doc/leakage.md: static power of every input state at every corner."""
    corners = []
    table = {}
    for result in results:
        corner = result["corner"]["name"]
        if corner not in corners:
            corners.append(corner)
        cell = characterise.cell_model(result["cell"])
        for entry in result["leakage"]:
            state = entry["state"]
            label = " ".join(f"{pin}={state[pin]}" for pin in cell.inputs) or "none"
            key = (result["cell"], label)
            row = table.setdefault(key, {"when": when(state, cell) if cell.inputs else "cell_leakage_power"})
            if corner in row:
                raise LibertyError(f"{result['cell']} state {label} appears twice at {corner}")
            _number(entry["power_nw"], f"{result['cell']} state {label} at {corner}")
            row[corner] = entry["power_nw"]
    lines = [
        f"<!-- Generated by `{command}` from build/char/CORNER/CELL.json (make cells); do not edit. -->",
        "# Leakage per input state",
        "",
        "Static power is the sum over VPWR and VMID of the supply voltage times the current drawn, from an",
        "operating point of the extracted cell with its inputs held at the levels shown. Inputs are given as",
        "levels (0, 1, 2), and complement pins sit at 2 minus their pair. Liberty carries the states whose",
        "inputs are all at levels 0 and 2, under the `when` condition shown, and the cell leakage is their",
        "mean. States with an input at level 1 cannot be written in Liberty, so they are listed here only.",
        "An input at level 1 leaves both devices of a literal partly on, which is why those states lead.",
        "",
        "| cell | inputs | Liberty | " + " | ".join(f"{corner} (nW)" for corner in corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for (cell_name, label), row in table.items():
        missing = [corner for corner in corners if corner not in row]
        if missing:
            raise LibertyError(f"{cell_name} state {label} has no figure at {', '.join(missing)}")
        condition = f"`{row['when']}`" if row["when"] else "not written (level 1)"
        lines.append(f"| {cell_name} | {label} | {condition} | "
                     + " | ".join(f"{row[corner]:.4g}" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


# COMMAND

def _areas(lefs):
    areas = {}
    for path in lefs:
        try:
            macro = read_macro(Path(path).read_text(), str(path))
        except (OSError, CellError) as error:
            raise LibertyError(f"{path}: {error}") from None
        areas[macro.name] = macro.width * macro.height
    return areas


RESULT_KEYS = {"cell": str, "vdd": (int, float), "vmid": (int, float), "grid": dict, "cases": list, "leakage": list,
               "corner": dict}


def _body_pins(lefs):
    """Return each LEF macro's well pins."""
    bodies = {}
    for path in lefs:
        try:
            text = Path(path).read_text()
            macro = read_macro(text, str(path))
        except (OSError, CellError) as error:
            raise LibertyError(f"{path}: {error}") from None
        bodies[macro.name] = frozenset(pin for pin in BODY_PINS if re.search(rf"^\s*PIN {pin}\s*$", text, re.M))
    return bodies


def _results(paths):
    results = []
    for path in paths:
        try:
            result = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LibertyError(f"{path}: {error}") from None
        if not isinstance(result, dict):
            raise LibertyError(f"{path}: not a characterisation result")
        for key, kind in RESULT_KEYS.items():
            if not isinstance(result.get(key), kind) or isinstance(result.get(key), bool):
                raise LibertyError(f"{path}: no {key} of the characteriser's form")
        results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="write one corner's Liberty from characterisation results")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--name", required=True, help="the corner's kit-style name, for example tt_025C_1v80")
    lib.add_argument("--lef", nargs="+", required=True, type=Path)
    lib.add_argument("--out", required=True, type=Path)
    lib.add_argument("results", nargs="+", type=Path)
    verilog = commands.add_parser("verilog", help="write a model with specify delays from Liberty")
    verilog.add_argument("--model", required=True, type=Path)
    verilog.add_argument("--out", required=True, type=Path)
    verilog.add_argument("libraries", nargs="+", type=Path)
    leakage = commands.add_parser("leakage", help="write the leakage note from characterisation results")
    leakage.add_argument("--out", required=True, type=Path)
    leakage.add_argument("results", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "lib":
            corner = levels.corner(args.corner)
            if levels.lib_corner(corner) != args.name:
                raise LibertyError(f"corner {args.corner} is {levels.lib_corner(corner)}, not {args.name}")
            results = _results(args.results)
            text = library_text(corner, results, _areas(args.lef),
                                LIBRARY_COMMAND.format(corner=args.corner), _body_pins(args.lef))
            parse(text)
        elif args.command == "leakage":
            results = _results(args.results)
            text = leakage_text(results)
        else:
            cell_name = args.model.stem
            libraries = []
            for path in args.libraries:
                try:
                    libraries.append(parse(path.read_text()))
                except OSError as error:
                    raise LibertyError(f"{path}: {error}") from None
            delays = specify_delays(libraries, cell_name)
            sources = f"{args.model} and " + ", ".join(path.name for path in args.libraries)
            text = verilog_text(args.model.read_text(), cell_name, delays, VERILOG_COMMAND, sources)
    except (LibertyError, characterise.CharacteriseError, levels.LevelsError, OSError) as error:
        print(f"axtern.liberty: {error}", file=sys.stderr)
        return 1
    # A result can hold the right top-level keys and still lack a field deeper down.
    except (KeyError, TypeError, IndexError) as error:
        print(f"axtern.liberty: a result lacks a field the writer needs ({type(error).__name__}: {error})",
              file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
