import argparse
import json
import re
import sys
from pathlib import Path

STAGE_HEADER = re.compile(r"^Log\s+Elapsed/s\b")
STAGE = re.compile(r"^(\d+_[0-9a-z_]+)\s+(\d+)\s+\d+\s+\S+\s*$")


def char_line(result_path):
    """One line for a finished characterisation: cell, corner, runs, states and the run log."""
    path = Path(result_path)
    try:
        result = json.loads(path.read_text())
        cell, corner = result["cell"], result["corner"]["name"]
        runs, states = len(result["runs"]), len(result["leakage"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a characterisation result ({error})") from None
    log = path.parents[1] / "runs" / f"{cell}.{corner}" / "run.log"
    return f"cells: {cell} at {corner} characterised, {runs} runs, {states} states; log {log}"


def follow_block(lines, logs, out=sys.stdout):
    """Print a line for each ORFS stage as its summary appears, and return how many there were."""
    stages = 0
    last = ""
    after_header = False
    for line in lines:
        text = line.rstrip("\n")
        if STAGE_HEADER.match(text):
            after_header = True
            continue
        match = STAGE.match(text) if after_header else None
        after_header = False
        # ORFS ends with a table of every stage, whose first row would come out of order.
        if match and match.group(1) > last:
            stages += 1
            name, seconds = match.groups()
            last = name
            print(f"block: {name} done in {seconds} s; log {logs}/{name}.log", file=out, flush=True)
    return stages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.progress")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="print the line of a finished characterisation")
    char.add_argument("result", type=Path)
    block = commands.add_parser("block", help="read ORFS output on stdin and print a line a stage")
    block.add_argument("logs", help="the folder of ORFS's stage logs")
    args = parser.parse_args(argv)

    if args.command == "char":
        try:
            print(char_line(args.result))
        except ValueError as error:
            print(f"axtern.progress: {error}", file=sys.stderr)
            return 1
        return 0

    # Read to the end even when no stage is found, so that the flow never writes into a closed pipe.
    if follow_block(sys.stdin, args.logs) == 0:
        print("block: ORFS reported no finished stage", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
