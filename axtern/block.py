import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

FINAL_ODB = Path("build/block/results/sky130hd/axt_block/base/6_final.odb")
KIT_PREFIX = "sky130_fd_sc_hd__"
TAP = "axt_tap_1"
OWN_PREFIX = "axt_"
MARKER = "AXT_MASTERS "

# Runs inside `openroad -python`, which aborts on a file that is not a database.
READ_MASTERS = f"""
import json, sys, odb
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
chip = db.getChip()
if chip is None or chip.getBlock() is None:
    sys.exit("no block in " + sys.argv[1])
counts = {{}}
for inst in chip.getBlock().getInsts():
    name = inst.getMaster().getName()
    counts[name] = counts.get(name, 0) + 1
print({MARKER!r} + json.dumps(counts))
"""


class BlockError(Exception):
    pass


def read_masters(odb_path: Path, openroad: str = "openroad") -> Counter:
    """Instance count per master of a database, read by OpenROAD."""
    if not odb_path.is_file():
        raise BlockError(f"{odb_path}: no database (run make block)")
    if shutil.which(openroad) is None:
        raise BlockError(f"{openroad} is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "read_masters.py"
        script.write_text(READ_MASTERS)
        try:
            run = subprocess.run(
                [openroad, "-python", "-exit", str(script), str(odb_path.resolve())],
                capture_output=True, text=True, timeout=300, cwd=scratch,
            )
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"{odb_path}: openroad timed out") from error
    lines = [line for line in run.stdout.splitlines() if line.startswith(MARKER)]
    if run.returncode != 0 or len(lines) != 1:
        raise BlockError(f"{odb_path}: openroad could not read the database (exit {run.returncode})")
    try:
        counts = json.loads(lines[0][len(MARKER):])
    except json.JSONDecodeError as error:
        raise BlockError(f"{odb_path}: unreadable master list from openroad") from error
    return Counter(counts)


def check_masters(counts: Counter) -> str:
    """One-line summary of a block whose instances are all axtern cells with at least one tap."""
    if not counts:
        raise BlockError("the block has no instances")
    kit = sorted(name for name in counts if name.startswith(KIT_PREFIX))
    if kit:
        raise BlockError(f"kit masters in the block: {', '.join(kit)}")
    foreign = sorted(name for name in counts if not name.startswith(OWN_PREFIX))
    if foreign:
        raise BlockError(f"masters that are not axtern cells: {', '.join(foreign)}")
    if counts[TAP] < 1:
        raise BlockError(f"no {TAP} in the block")
    listed = ", ".join(f"{name} {counts[name]}" for name in sorted(counts))
    return f"{sum(counts.values())} instances, all axtern: {listed}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m axtern.block")
    commands = parser.add_subparsers(dest="command", required=True)
    masters = commands.add_parser("masters", help="check that a routed block holds only axtern cells and taps")
    masters.add_argument("odb", type=Path, nargs="?", default=FINAL_ODB)
    args = parser.parse_args(argv)

    try:
        print(check_masters(read_masters(args.odb)))
    except BlockError as error:
        print(f"axtern.block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
