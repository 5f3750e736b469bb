#!/usr/bin/env python3
import argparse
import csv
import io
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVEL_TOKENS = {"0": 0, "1": 1, "2": 2}
HEADER_SEARCH_LINES = 5         # non-blank lines between a caption and its column heads
INPUT_HEAD = re.compile(r"^x\d*$", re.IGNORECASE)
HEAD_TOKEN = re.compile(r"\$[^$]*\$|x\s*[-+]\s*\d|\S+")


class CutError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"cut_tables.py: {message}", file=sys.stderr)
        sys.exit(2)


# HEADS

def normalise_head(text):
    text = re.sub(r"</?sup>|</?sub>|[${}^_]", " ", text)
    text = text.replace(r"\oplus", " (+) ")
    tokens = re.findall(r"\(\+\)|[-+]|\w+", text)
    if not tokens:
        return ""
    if any(token in ("(+)", "+", "-") for token in tokens):
        return " ".join(tokens)
    return "".join(tokens)


def split_heads(line):
    cells = line.split("\t") if "\t" in line else HEAD_TOKEN.findall(line)
    return [normalise_head(cell) for cell in cells if cell.strip()]


def name_heads(heads, where):
    # The text copy drops overbars, so the complement of a literal carries the same head as the
    # literal just before it. Such a repeat is named as the complement, and any other is refused.
    named = []
    for head in heads:
        if not head:
            raise CutError(f"{where}: an empty column head")
        if named and head == named[-1]:
            head = f"{head}_bar"
        if head in named:
            raise CutError(f"{where}: column head {head} appears twice")
        named.append(head)
    return named


# TABLE TEXT

def find_caption(lines, number):
    caption = re.compile(rf"^\s*(?i:table)\s+{number}(?:\s*$|\s+[A-Z])")
    found = [index for index, line in enumerate(lines) if caption.match(line)]
    if not found:
        raise CutError(f"no caption for Table {number}")
    if len(found) > 1:
        where = ", ".join(str(index + 1) for index in found)
        raise CutError(f"Table {number} has {len(found)} captions, on lines {where}")
    return found[0]


def find_header(lines, start, number):
    seen = 0
    for index in range(start + 1, len(lines)):
        if not lines[index].strip():
            continue
        heads = split_heads(lines[index])
        if heads and INPUT_HEAD.match(heads[0]):
            return index, heads
        seen += 1
        if seen >= HEADER_SEARCH_LINES:
            break
    raise CutError(f"Table {number}: no column heads within {HEADER_SEARCH_LINES} lines of the caption")


def read_values(lines, start, width, number):
    """Rows after the heads, one row a line or one value a line, and the first line after them."""
    data = [(index, line.split()) for index, line in enumerate(lines[start:], start) if line.strip()]
    if not data:
        raise CutError(f"Table {number}: no rows after the column heads")

    def level(token, index):
        if token not in LEVEL_TOKENS:
            raise CutError(f"Table {number}, line {index + 1}: {token!r} is not a level 0, 1 or 2")
        return LEVEL_TOKENS[token]

    def numeric(tokens):
        return all(re.fullmatch(r"\d+", token) for token in tokens)

    first = data[0][1]
    rows = []
    stop = None
    if len(first) == width and numeric(first):
        for index, tokens in data:
            if not numeric(tokens):
                stop = (index, tokens)
                break
            if len(tokens) != width:
                raise CutError(f"Table {number}, line {index + 1}: {len(tokens)} values, not {width}")
            rows.append([level(token, index) for token in tokens])
    elif len(first) == 1 and numeric(first):
        values = []
        for index, tokens in data:
            if len(tokens) != 1 or not numeric(tokens):
                stop = (index, tokens)
                break
            values.append(level(tokens[0], index))
        if len(values) % width:
            raise CutError(f"Table {number}: {len(values)} values do not fill rows of {width}")
        rows = [values[i:i + width] for i in range(0, len(values), width)]
    else:
        raise CutError(f"Table {number}, line {data[0][0] + 1}: unreadable row {' '.join(first)!r}")
    return rows, stop


def count_inputs(heads, number):
    inputs = 0
    while inputs < len(heads) and INPUT_HEAD.match(heads[inputs]):
        inputs += 1
    if inputs == len(heads):
        raise CutError(f"Table {number}: no output columns")
    return inputs


def check_inputs(inputs, rows, number, stop=None):
    expected = [list(vector) for vector in itertools.product(range(3), repeat=inputs)]
    found = [row[:inputs] for row in rows]
    if found == expected:
        return
    for row, (vector, inputs_found) in enumerate(zip(expected, found), 1):
        if vector != inputs_found:
            raise CutError(f"Table {number}, row {row}: inputs {' '.join(map(str, inputs_found))}, "
                           f"not {' '.join(map(str, vector))}, so the rows do not run over every input vector in order")
    if len(found) < len(expected) and stop is not None:
        index, tokens = stop
        raise CutError(f"Table {number}: the rows do not run over every input vector, ending after "
                       f"{len(found)} of {len(expected)} at line {index + 1}: {' '.join(tokens)!r}")
    raise CutError(f"Table {number}: {len(rows)} rows do not run over every input vector in order")


def cut(text, number):
    """Title, column heads and rows of one table in a paper's text copy."""
    lines = text.splitlines()
    title = next((line.strip().lstrip("#").strip() for line in lines if line.strip()), "")
    if not title:
        raise CutError("the paper text is empty")
    caption = find_caption(lines, number)
    header, heads = find_header(lines, caption, number)
    heads = name_heads(heads, f"Table {number}")
    inputs = count_inputs(heads, number)
    rows, stop = read_values(lines, header + 1, len(heads), number)
    check_inputs(inputs, rows, number, stop)
    return title, heads, rows


def command_path(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


def render(title, number, heads, rows, out):
    buffer = io.StringIO()
    buffer.write(f"# Generated by `python scripts/cut_tables.py PAPER {number} {command_path(out)}` "
                 f"from \"{title}\", Table {number}; do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(heads)
    writer.writerows(rows)
    return buffer.getvalue()


def main(argv=None):
    parser = Parser(prog="scripts/cut_tables.py",
                    description="cut one truth table from a paper's text copy into a CSV fixture")
    parser.add_argument("paper", type=Path, help="text copy of the paper")
    parser.add_argument("table", type=int, help="table number")
    parser.add_argument("out", type=Path, help="CSV file to write")
    args = parser.parse_args(argv)

    try:
        if not args.paper.is_file():
            raise CutError(f"{args.paper} does not exist")
        try:
            text = args.paper.read_text(encoding="utf-8")
        except UnicodeDecodeError as error:
            raise CutError(f"{args.paper} is not UTF-8 text: {error.reason}") from None
        title, heads, rows = cut(text, args.table)
        output = render(title, args.table, heads, rows, args.out)
    except CutError as error:
        print(f"cut_tables.py: {args.paper.name}: {error}", file=sys.stderr)
        return 1
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(output)
    except OSError as error:
        print(f"cut_tables.py: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(rows)} rows, columns {' '.join(heads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
