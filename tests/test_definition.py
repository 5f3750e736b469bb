import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from axtern import cells, characterise, datasheet, definition, lane, tdpl

ROOT = Path(__file__).resolve().parents[1]
MAKE_ENV = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

DUAL_RAIL_PINS = '''pins = [
    {name = "A", direction = "input", partner = "AN"},
    {name = "AN", direction = "input", partner = "A"},
    {name = "Y", direction = "output"},
]
'''


def write(folder, name, text):
    path = folder / name / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def refused(tmp_path, text, message, name="axt_test_1"):
    with pytest.raises(definition.DefinitionError, match=message):
        definition.read(write(tmp_path, name, text))


# COMMITTED DEFINITIONS
def test_every_cell_folder_has_a_definition():
    folders = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())
    assert list(definition.definitions()) == folders


def test_library_is_every_cell_but_mul3():
    assert "axt_mul3_1" not in cells.library_cells()
    assert sorted(cells.library_cells() + ["axt_mul3_1"]) == list(definition.definitions())


@pytest.mark.parametrize("name", sorted(definition.definitions()))
def test_pins_are_the_verilog_ports_in_order(name):
    defined = definition.cell(name)
    assert tuple(pin.name for pin in defined.pins) == lane.model_ports(name)
    text = (ROOT / "cells" / name / f"{name}.v").read_text()
    for pin in defined.pins:
        assert re.search(rf"^\s*{pin.direction}\b[^;]*\b{pin.name}\b", text, re.MULTILINE), pin.name


def liberty_value(function, levels):
    """A Liberty function at binary levels, read by a small recursive descent over ! & | and brackets."""
    tokens = re.findall(r"[A-Z][A-Z0-9_]*|[01!&|()]", function)
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def factor():
        token = take()
        if token == "!":
            return not factor()
        if token == "(":
            value = either()
            assert take() == ")"
            return value
        if token in "01":
            return token == "1"
        return levels[token] == 2

    def both():
        value = factor()
        while position < len(tokens) and tokens[position] == "&":
            take()
            value = factor() and value
        return value

    def either():
        value = both()
        while position < len(tokens) and tokens[position] == "|":
            take()
            value = both() or value
        return value

    value = either()
    assert position == len(tokens), function
    return value


@pytest.mark.parametrize("name", sorted(tdpl.CELLS))
def test_liberty_functions_agree_with_the_evaluator(name):
    defined = definition.cell(name)
    model = characterise.cell_model(name)
    for levels in itertools.product((0, 2), repeat=len(model.inputs)):
        state = model.input_levels(dict(zip(model.inputs, levels)))
        result = tdpl.evaluate(model.network, state)
        for pin in defined.outputs:
            if pin.liberty is None:
                continue
            assert result[pin.name] in (0, 2), (pin.name, state)
            assert liberty_value(pin.liberty, state) == (result[pin.name] == 2), (pin.name, state)


def test_outputs_without_a_liberty_function_reach_level_1():
    for name in tdpl.CELLS:
        for pin in definition.cell(name).outputs:
            if pin.liberty is None:
                table = tdpl.truth_table(name)
                assert any(outputs[pin.name] == 1 and all(level != 1 for level in inputs.values())
                           for inputs, outputs in table), (name, pin.name)


def test_liberty_function_check_catches_a_swapped_output():
    state = {"A": 2, "AN": 0, "B": 0, "BN": 2}
    assert liberty_value("A&B", state) is False
    assert liberty_value("!(A&B)", state) is True
    assert liberty_value("(A&!B)|(B&!A)", state) is True


# READING
def test_tap_definition(tmp_path):
    defined = definition.read(write(tmp_path, "axt_test_1", 'kind = "tap"\ndescription = "A tap."\n'))
    assert (defined.kind, defined.pins, defined.function, defined.library, defined.own_taps) == \
        ("tap", (), None, True, False)


def test_inputs_leave_out_the_second_pin_of_a_pair(tmp_path):
    text = 'kind = "logic"\nfunction = "PARK"\ndescription = "A park."\n' + '''pins = [
    {name = "A", direction = "input", partner = "AN"},
    {name = "AN", direction = "input", partner = "A"},
    {name = "SLEEPN", direction = "input", partner = "SLEEP"},
    {name = "SLEEP", direction = "input", partner = "SLEEPN"},
    {name = "C", direction = "input"},
    {name = "YN", direction = "output", partner = "Y"},
    {name = "Y", direction = "output", partner = "YN"},
]
'''
    defined = definition.read(write(tmp_path, "axt_test_1", text))
    assert defined.inputs == ("A", "SLEEPN", "C")
    assert defined.input_pairs == (("A", "AN"), ("SLEEPN", "SLEEP"))
    assert defined.output_pairs == (("YN", "Y"),)


def test_missing_definition_refused(tmp_path):
    (tmp_path / "axt_test_1").mkdir()
    (tmp_path / "axt_test_1" / "axt_test_1.v").write_text("module axt_test_1 ();\nendmodule\n")
    with pytest.raises(definition.DefinitionError, match="axt_test_1.toml: no definition"):
        definition.definitions(tmp_path)


def test_missing_cells_folder_refused(tmp_path):
    with pytest.raises(definition.DefinitionError, match="no cells folder"):
        definition.definitions(tmp_path / "absent")


@pytest.mark.parametrize("text", ['kind = "tap"\ndescription = "A tap.\n', "kind = tap\n", "\x00\x01"])
def test_garbled_definition_refused(text, tmp_path):
    refused(tmp_path, text, "axt_test_1.toml: unreadable")


def test_definition_that_is_not_utf8_refused(tmp_path):
    path = write(tmp_path, "axt_test_1", "")
    path.write_bytes(b'kind = "tap"\ndescription = "\xff"\n')
    with pytest.raises(definition.DefinitionError, match="unreadable"):
        definition.read(path)


@pytest.mark.parametrize("kind", ["nokind", "Logic", "", 3])
def test_unknown_kind_refused(kind, tmp_path):
    value = f'"{kind}"' if isinstance(kind, str) else kind
    refused(tmp_path, f'kind = {value}\ndescription = "A cell."\n', "kind .* is not one of logic, tie, tap")


def test_missing_kind_refused(tmp_path):
    refused(tmp_path, 'description = "A cell."\n', "kind None is not one of")


def test_partner_missing_refused(tmp_path):
    text = 'kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\n' + DUAL_RAIL_PINS.replace(
        '    {name = "AN", direction = "input", partner = "A"},\n', "")
    refused(tmp_path, text, "pin A: partner AN is not a pin of the cell")


@pytest.mark.parametrize("second", ['{name = "AN", direction = "input"}',
                                    '{name = "AN", direction = "input", partner = "Y"}'])
def test_partner_that_is_not_its_partner_back_refused(second, tmp_path):
    text = 'kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\n' + DUAL_RAIL_PINS.replace(
        '{name = "AN", direction = "input", partner = "A"}', second)
    refused(tmp_path, text, "pin A: partner AN does not name A as its partner")


def test_partner_of_the_other_direction_refused(tmp_path):
    text = 'kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\n' + '''pins = [
    {name = "A", direction = "input", partner = "Y"},
    {name = "Y", direction = "output", partner = "A"},
]
'''
    refused(tmp_path, text, "pin A: partner Y is not a pin of the same direction")


def test_pin_as_its_own_partner_refused(tmp_path):
    text = ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\n'
            'pins = [{name = "A", direction = "input", partner = "A"}, {name = "Y", direction = "output"}]\n')
    refused(tmp_path, text, "pin A: partner A is not a pin of the same direction")


@pytest.mark.parametrize("text, message", [
    ('kind = "tap"\ndescription = "A tap."\ncolour = "red"\n', "unknown key colour"),
    ('kind = "tap"\n', "description must be one line"),
    ('kind = "tap"\ndescription = "A | B"\n', "description must be one line"),
    ('kind = "tap"\ndescription = """two\nlines"""\n', "description must be one line"),
    ('kind = "tap"\ndescription = "A tap."\nlibrary = "no"\n', "library must be true or false"),
    ('kind = "tap"\ndescription = "A tap."\nown_taps = 1\n', "own_taps must be true or false"),
    ('kind = "tap"\ndescription = "A tap."\nfunction = "NTI"\n', "a tap cell has no function"),
    ('kind = "logic"\ndescription = "A cell."\npins = [{name = "Y", direction = "output"}]\n',
     "a logic cell names its function"),
    ('kind = "fill"\ndescription = "A fill."\npins = [{name = "A", direction = "input"}]\n',
     "a fill cell has no signal pin"),
    ('kind = "antenna"\ndescription = "A diode."\n', "an antenna cell has input pins only"),
    ('kind = "tie"\nfunction = "CONB"\ndescription = "A tie."\npins = [{name = "A", direction = "input"}]\n',
     "a tie cell has output pins only"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "A", direction = "input"}]\n',
     "a logic cell has an output"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "a", direction = "input"}]\n',
     "'a' is not a pin name"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "A", direction = "inout"}]\n',
     "pin A: direction 'inout' is not input or output"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "A", direction = "input"}, '
     '{name = "A", direction = "output"}]\n', "a pin is listed twice"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "A", direction = "input", '
     'liberty = "1"}, {name = "Y", direction = "output"}]\n', "pin A: only an output"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "A", direction = "input"}, '
     '{name = "Y", direction = "output", liberty = "A+B"}]\n', "pin Y: unreadable Liberty function"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = "A"\n', "pins must be a list of tables"),
    ('kind = "logic"\nfunction = "NTI"\ndescription = "A cell."\npins = [{name = "A", direction = "input", '
     'partner = 2}]\n', "pin A: partner must be text"),
])
def test_bad_definition_refused(text, message, tmp_path):
    refused(tmp_path, text, message)


def test_definition_outside_its_folder_refused(tmp_path):
    path = tmp_path / "axt_test_1.toml"
    path.write_text('kind = "tap"\ndescription = "A tap."\n')
    with pytest.raises(definition.DefinitionError, match="a definition is cells/NAME/NAME.toml"):
        definition.read(path)


def test_bad_cell_name_refused(tmp_path):
    refused(tmp_path, 'kind = "tap"\ndescription = "A tap."\n', "'Axt_Test' is not a cell name", name="Axt_Test")


# THE EVALUATOR'S CELLS
def evaluator_cell(tmp_path, text):
    return tdpl.defined_cell(definition.read(write(tmp_path, "axt_test_1", text)))


def test_evaluator_cell_from_a_definition(tmp_path):
    text = (ROOT / "cells" / "axt_and2n_1" / "axt_and2n_1.toml").read_text()
    made = evaluator_cell(tmp_path, text)
    assert (made.name, made.inputs, made.network, made.output_rails) == \
        ("axt_test_1", ("A", "B"), tdpl.AND2N, {"Y": "YN", "YN": "Y"})


def test_cell_outside_the_library_has_no_output_rails(tmp_path):
    text = (ROOT / "cells" / "axt_and2n_1" / "axt_and2n_1.toml").read_text() + "library = false\n"
    assert evaluator_cell(tmp_path, text).output_rails == {}
    assert tdpl.CELLS["axt_mul3_1"].output_rails == {}
    assert "axt_mul3_1" not in tdpl.dual_rail_cells()


def test_unknown_function_refused(tmp_path):
    text = 'kind = "logic"\nfunction = "NOKIT"\ndescription = "A cell."\npins = [{name = "Y", direction = "output"}]\n'
    with pytest.raises(tdpl.EvaluationError, match="function NOKIT is not a network of the evaluator"):
        evaluator_cell(tmp_path, text)


@pytest.mark.parametrize("old, new, message", [
    ('{name = "Y", direction = "output", partner = "YN", liberty = "A&B"},\n'
     '    {name = "YN", direction = "output", partner = "Y", liberty = "!(A&B)"}',
     '{name = "Y", direction = "output", liberty = "A&B"}', "has outputs"),
    ('{name = "BN", direction = "input", partner = "B"}', '{name = "BN", direction = "input", partner = "B"},\n'
     '    {name = "C", direction = "input"}', "has inputs"),
])
def test_definition_unlike_its_network_refused(old, new, message, tmp_path):
    text = (ROOT / "cells" / "axt_and2n_1" / "axt_and2n_1.toml").read_text()
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(tdpl.EvaluationError, match=message):
        evaluator_cell(tmp_path, text)


def test_network_pairs_unlike_the_definition_refused(tmp_path):
    text = (ROOT / "cells" / "axt_and2n_1" / "axt_and2n_1.toml").read_text()
    for pin, partner in (("A", "AN"), ("AN", "A")):
        text = text.replace(f'{{name = "{pin}", direction = "input", partner = "{partner}"}}',
                            f'{{name = "{pin}", direction = "input"}}')
    with pytest.raises(tdpl.EvaluationError, match="pairs"):
        evaluator_cell(tmp_path, text)


# THE CHARACTERISER'S FUNCTIONS
@pytest.mark.parametrize("kind", ["tap", "fill", "decap"])
def test_cells_without_pins_have_an_empty_model(kind, tmp_path):
    write(tmp_path, "axt_test_1", f'kind = "{kind}"\ndescription = "A cell."\n')
    assert characterise.cell_model("axt_test_1", tmp_path) == characterise.CellModel("axt_test_1")


def test_antenna_has_inputs_and_no_outputs():
    model = characterise.cell_model("axt_ant_1")
    assert (model.inputs, model.outputs, model.network) == (("DIODE",), {}, None)


def test_characteriser_takes_the_liberty_functions_in_pin_order():
    assert characterise.cell_model("axt_spare_1").outputs == {"NY": "1", "PY": "1", "Y": "0", "YN": "1"}
    assert characterise.cell_model("axt_cyc1_1").outputs == {"Y": None, "YN": None}


def test_characteriser_refuses_a_garbled_definition(tmp_path):
    write(tmp_path, "axt_test_1", "kind = \n")
    with pytest.raises(characterise.CharacteriseError, match="no characterisation data for axt_test_1"):
        characterise.cell_model("axt_test_1", tmp_path)


# GENERATED FILES
def test_committed_signoff_list_is_the_generated_one():
    assert (ROOT / "signoff" / "axtern.cells.toml").read_text() == cells.signoff_text()


def test_committed_readme_table_is_the_generated_one():
    readme = (ROOT / "README.md").read_text()
    assert cells.with_cell_table(readme, cells.cell_table()) == readme


def test_signoff_list_has_the_legal_pairs():
    text = cells.signoff_text()
    assert text.splitlines()[0].startswith("# Generated by `make definitions` from cells/*/NAME.toml")
    assert '[[cell]]\nname = "axt_cyc1_1"\nlegal = "A ^ AN"\n' in text
    assert '[[cell]]\nname = "axt_park_1"\nlegal = "(A ^ AN) & (P ^ PN) & (SLEEP ^ SLEEPN)"\n' in text
    assert "axt_mul3_1" not in text


def test_signoff_list_with_no_library_cell_refused(tmp_path):
    write(tmp_path, "axt_test_1", 'kind = "tap"\ndescription = "A tap."\nlibrary = false\n')
    with pytest.raises(cells.CellError, match="no cell is in the library"):
        cells.signoff_text(tmp_path)


@pytest.mark.parametrize("readme", [
    "# axtern\n",
    f"{cells.TABLE_HEADER}\n",
    f"{cells.TABLE_END}\n{cells.TABLE_HEADER}\n",
    f"{cells.TABLE_HEADER}\n{cells.TABLE_END}\n" * 2,
])
def test_readme_without_one_table_refused(readme):
    with pytest.raises(cells.CellError, match="needs one generated cell table"):
        cells.with_cell_table(readme, "table\n")


def test_readme_command_refuses_a_garbled_definition(tmp_path, capsys):
    shutil.copy(ROOT / "README.md", tmp_path / "README.md")
    write(tmp_path / "cells", "axt_test_1", "kind = \n")
    assert cells.main(["readme", "--root", str(tmp_path)]) == 1
    assert "axt_test_1.toml: unreadable" in capsys.readouterr().err
    assert (tmp_path / "README.md").read_text() == (ROOT / "README.md").read_text()


# A NEW CELL FOLDER
PROJECT_PARTS = ("Makefile", "README.md", "pyproject.toml", "axtern", "cells", "lef", "scripts", "tech/levels.toml",
                 "signoff/axtern.cells.toml")


def add_test_cell(tree):
    """A folder axt_test_1 made from axt_fill_1's files, with a definition of its own."""
    folder = tree / "cells" / "axt_test_1"
    folder.mkdir()
    for source in (ROOT / "cells" / "axt_fill_1").iterdir():
        if source.suffix != ".toml":
            text = source.read_text().replace("axt_fill_1", "axt_test_1")
            (folder / source.name.replace("axt_fill_1", "axt_test_1")).write_text(text)
    (folder / "axt_test_1.toml").write_text('kind = "fill"\ndescription = "Fill for the new-folder test."\n')


def test_new_cell_folder_joins_the_list_the_readme_and_the_datasheet_index(project_copy, tmp_path, monkeypatch):
    tree = project_copy(PROJECT_PARTS)
    add_test_cell(tree)

    # MAKEFILE AND SIGN-OFF LIST
    result = subprocess.run(["make", "-n", "-B", "views", f"PYTHON3={sys.executable}"], cwd=tree,
                            capture_output=True, text=True, timeout=60, env=MAKE_ENV)
    assert result.returncode == 0, result.stderr
    assert "AXT_CELL_SCRIPT=cells/axt_test_1/axt_test_1.tcl" in result.stdout
    result = subprocess.run(["make", "definitions", f"PYTHON3={sys.executable}"], cwd=tree,
                            capture_output=True, text=True, timeout=60, env=MAKE_ENV)
    assert result.returncode == 0, result.stderr
    listed = (tree / "signoff" / "axtern.cells.toml").read_text()
    assert '    "axt_test_1",\n' in listed
    assert listed == cells.signoff_text(tree / "cells")

    # README
    readme = (tree / "README.md").read_text()
    assert "| axt_test_1 | fill | Fill for the new-folder test. |  |  | no LEF | yes |\n" in readme
    assert readme.replace("| axt_test_1 | fill | Fill for the new-folder test. |  |  | no LEF | yes |\n", "") == \
        (ROOT / "README.md").read_text()

    # DATASHEET INDEX
    # The new cell has no LEF, Liberty or characterisation, so the facts of every cell are stood in for
    # and only the list and the descriptions come from the tree.
    def facts(cell, root, corners, libraries, build):
        return datasheet.Sheet(cell, datasheet.description(cell, root), 1, 0.46, 2.72, 1.2512, 0, [], None, [])

    monkeypatch.setattr(datasheet, "liberty_cells", lambda root, corners: {})
    monkeypatch.setattr(datasheet, "gather", facts)
    monkeypatch.setattr(datasheet, "page_text", lambda sheet: "")
    out = tmp_path / "sheets"
    assert datasheet.main(["--out", str(out), "--root", str(tree)]) == 0
    index = (out / "index.md").read_text()
    assert "| [axt_test_1](axt_test_1.md) | Fill for the new-folder test. | 1 |" in index
    assert index.count("](") == len(cells.library_cells()) + 1


def test_new_cell_outside_the_library_is_only_in_the_readme(project_copy):
    tree = project_copy(PROJECT_PARTS)
    add_test_cell(tree)
    path = tree / "cells" / "axt_test_1" / "axt_test_1.toml"
    path.write_text(path.read_text() + "library = false\n")
    assert "axt_test_1" not in cells.library_cells(tree / "cells")
    assert "axt_test_1" not in cells.signoff_text(tree / "cells")
    assert cells.main(["readme", "--root", str(tree)]) == 0
    assert "| axt_test_1 | fill | Fill for the new-folder test. |  |  | no LEF | not yet |" in \
        (tree / "README.md").read_text()
