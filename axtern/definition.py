import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

KINDS = ("logic", "tie", "tap", "fill", "decap", "antenna")
WITH_FUNCTION = ("logic", "tie")
WITHOUT_PINS = ("tap", "fill", "decap")
DIRECTIONS = ("input", "output")

KEYS = {"kind", "function", "description", "pins", "library", "own_taps"}
PIN_KEYS = {"name", "direction", "partner", "liberty"}
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")
PIN_NAME = re.compile(r"[A-Z][A-Z0-9_]*")
LIBERTY_FUNCTION = re.compile(r"[A-Z0-9_!&|() ]+")


class DefinitionError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    partner: str | None = None      # the pin that always sits at 2 minus this one
    liberty: str | None = None      # an output's Liberty function with every input at level 0 or 2


@dataclass(frozen=True)
class Definition:
    name: str
    kind: str
    description: str
    pins: tuple = ()
    function: str | None = None     # the evaluator's name for the cell's network
    library: bool = True            # false while the cell is drawn but not yet built and signed off
    own_taps: bool = False

    @property
    def inputs(self):
        """Independent inputs in their order, first most significant; the later pin of a pair is left out."""
        found = []
        for pin in self.pins:
            if pin.direction == "input" and pin.partner not in found:
                found.append(pin.name)
        return tuple(found)

    @property
    def input_pairs(self):
        return tuple((pin.name, pin.partner) for pin in self.pins
                     if pin.name in self.inputs and pin.partner is not None)

    @property
    def outputs(self):
        return tuple(pin for pin in self.pins if pin.direction == "output")

    @property
    def output_pairs(self):
        names = [pin.name for pin in self.outputs]
        return tuple((pin.name, pin.partner) for pin in self.outputs
                     if pin.partner is not None and names.index(pin.name) < names.index(pin.partner))


# READING
def path_of(name, cells=CELLS):
    return Path(cells) / name / f"{name}.toml"


def read(path):
    """The definition in path, cells/NAME/NAME.toml, or DefinitionError naming the file and what is wrong."""
    path = Path(path)
    name = path.stem
    if path.parent.name != name:
        raise DefinitionError(f"{path}: a definition is cells/NAME/NAME.toml")
    if not CELL_NAME.fullmatch(name):
        raise DefinitionError(f"{path}: {name!r} is not a cell name")
    if not path.is_file():
        raise DefinitionError(f"{path}: no definition")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DefinitionError(f"{path}: unreadable ({error})") from None

    def fail(message):
        raise DefinitionError(f"{path}: {message}")

    unknown = sorted(set(data) - KEYS)
    if unknown:
        fail(f"unknown key {unknown[0]}")

    # CELL
    kind = data.get("kind")
    if kind not in KINDS:
        fail(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    description = data.get("description")
    if not isinstance(description, str) or not description.strip() or "\n" in description or "|" in description:
        fail("description must be one line of text without '|'")
    for key in ("library", "own_taps"):
        if not isinstance(data.get(key, False), bool):
            fail(f"{key} must be true or false")
    function = data.get("function")
    if kind in WITH_FUNCTION and not (isinstance(function, str) and function):
        fail(f"a {kind} cell names its function")
    if kind not in WITH_FUNCTION and function is not None:
        fail(f"a {kind} cell has no function")

    # PINS
    entries = data.get("pins", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        fail("pins must be a list of tables")
    pins = []
    for entry in entries:
        unknown = sorted(set(entry) - PIN_KEYS)
        if unknown:
            fail(f"pin {entry.get('name')}: unknown key {unknown[0]}")
        pin_name = entry.get("name")
        if not isinstance(pin_name, str) or not PIN_NAME.fullmatch(pin_name):
            fail(f"{pin_name!r} is not a pin name")
        if entry.get("direction") not in DIRECTIONS:
            fail(f"pin {pin_name}: direction {entry.get('direction')!r} is not input or output")
        for key in ("partner", "liberty"):
            if key in entry and not isinstance(entry[key], str):
                fail(f"pin {pin_name}: {key} must be text")
        pins.append(Pin(pin_name, entry["direction"], entry.get("partner"), entry.get("liberty")))
    check_pins(pins, kind, fail)

    return Definition(name, kind, description.strip(), tuple(pins), function,
                      data.get("library", True), data.get("own_taps", False))


def check_pins(pins, kind, fail):
    names = [pin.name for pin in pins]
    by_name = {pin.name: pin for pin in pins}
    if len(set(names)) != len(names):
        fail("a pin is listed twice")

    # KIND
    if kind in WITHOUT_PINS and pins:
        fail(f"a {kind} cell has no signal pin")
    if kind == "antenna" and (not pins or any(pin.direction != "input" for pin in pins)):
        fail("an antenna cell has input pins only")
    if kind == "tie" and (any(pin.direction != "output" for pin in pins) or not pins):
        fail("a tie cell has output pins only")
    if kind == "logic" and not any(pin.direction == "output" for pin in pins):
        fail("a logic cell has an output")

    # PARTNERS
    for pin in pins:
        if pin.partner is None:
            continue
        partner = by_name.get(pin.partner)
        if partner is None:
            fail(f"pin {pin.name}: partner {pin.partner} is not a pin of the cell")
        if partner.partner != pin.name:
            fail(f"pin {pin.name}: partner {pin.partner} does not name {pin.name} as its partner")
        if partner.name == pin.name or partner.direction != pin.direction:
            fail(f"pin {pin.name}: partner {pin.partner} is not a pin of the same direction")

    # LIBERTY FUNCTIONS
    for pin in pins:
        if pin.liberty is None:
            continue
        if pin.direction != "output" or kind not in WITH_FUNCTION:
            fail(f"pin {pin.name}: only an output of a logic or tie cell has a Liberty function")
        if not LIBERTY_FUNCTION.fullmatch(pin.liberty):
            fail(f"pin {pin.name}: unreadable Liberty function {pin.liberty!r}")


def definitions(cells=CELLS):
    """Every cell folder's definition, by name in name order; a folder without one is refused."""
    cells = Path(cells)
    if not cells.is_dir():
        raise DefinitionError(f"{cells}: no cells folder")
    found = {}
    for folder in sorted(path for path in cells.iterdir() if path.is_dir()):
        found[folder.name] = read(path_of(folder.name, cells))
    if not found:
        raise DefinitionError(f"{cells}: no cell folders")
    return found


def library(cells=CELLS):
    """Names of the cells in the library, in name order."""
    return [name for name, definition in definitions(cells).items() if definition.library]


def cell(name, cells=CELLS):
    return read(path_of(name, cells))
