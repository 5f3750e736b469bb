import math
import re
from dataclasses import dataclass, field

TIMING_TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(Exception):
    """A Liberty file that cannot be written or read as the project needs."""


# READING

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} {name}" if name else kind
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {label}, expected one")
        return found[0]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"unreadable Liberty text at character {position}: {text[position:position + 30]!r}")
        position = match.end()
        comment, string, punctuation, continuation, word = match.groups()
        if comment or continuation:
            continue
        tokens.append(string if string is not None else punctuation if punctuation is not None else word)
    return tokens


def parse(text):
    """Return the library group of a Liberty text; garbled text raises LibertyError."""
    tokens = _tokens(text)
    position = 0

    def unquote(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        nonlocal position
        values = []
        position += 1
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                values.append(unquote(tokens[position]))
            position += 1
        if position >= len(tokens):
            raise LibertyError("unclosed argument list")
        position += 1
        return values

    def body(group):
        nonlocal position
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return group
            name = token
            position += 1
            if position >= len(tokens):
                break
            if tokens[position] == ":":
                position += 1
                value = []
                while position < len(tokens) and tokens[position] != ";":
                    value.append(unquote(tokens[position]))
                    position += 1
                position += 1
                group.attributes[name] = " ".join(value)
            elif tokens[position] == "(":
                values = arguments()
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    group.groups.append(body(Group(name, values[0] if values else "")))
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
                    group.complex.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"unexpected {tokens[position]!r} after {name!r}")
        raise LibertyError(f"{group.kind} {group.name} is not closed")

    if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
        raise LibertyError("the text does not start with a library group")
    position = 1
    values = arguments()
    if position >= len(tokens) or tokens[position] != "{":
        raise LibertyError("the library group has no body")
    position += 1
    library = body(Group("library", values[0] if values else ""))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library


def read_table(group):
    """Return (index_1, index_2, rows) of a table group as floats."""
    try:
        index_1 = [float(v) for v in group.complex["index_1"][0][0].split(",")]
        index_2 = [float(v) for v in group.complex["index_2"][0][0].split(",")]
        rows = [[float(v) for v in row.split(",")] for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise LibertyError(f"{group.kind} {group.name}: unreadable table") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind}: table size does not match its indices")
    if any(not math.isfinite(v) for row in rows for v in row):
        raise LibertyError(f"{group.kind}: table has a value that is not finite")
    return index_1, index_2, rows


def arcs(library, cell_name):
    """Return {(related pin, output pin): {table name: (index_1, index_2, rows)}} of a cell."""
    cell = library.one("cell", cell_name)
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise LibertyError(f"{cell_name} pin {pin.name}: timing with no related_pin")
            tables = {}
            for name in TIMING_TABLE_NAMES:
                tables[name] = read_table(timing.one(name))
            tables["sense"] = timing.attributes.get("timing_sense")
            found[(related, pin.name)] = tables
    return found
