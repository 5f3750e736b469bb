import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

FINAL_ODB = Path("build/block/results/sky130hd/axt_block/base/6_final.odb")
KIT_PREFIX = "sky130_fd_sc_hd__"
TAP = "axt_tap_1"
OWN_PREFIX = "axt_"
MARKER = "AXT_BLOCK "

# Runs inside `openroad -python`, which aborts on a file that is not a database.
READ_BLOCK = f"""
import json, sys, odb
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
chip = db.getChip()
if chip is None or chip.getBlock() is None:
    sys.exit("no block in " + sys.argv[1])
block = chip.getBlock()
masters = {{}}
open_vmid = []
for inst in block.getInsts():
    name = inst.getMaster().getName()
    masters[name] = masters.get(name, 0) + 1
    iterm = inst.findITerm("VMID")
    if iterm is not None and (iterm.getNet() is None or iterm.getNet().getName() != "VMID"):
        open_vmid.append(inst.getName())
touchable = [net.getName() for net in block.getNets()
             if net.getSigType() == "SIGNAL" and not net.isDoNotTouch()]
bterm = block.findBTerm("VMID")
pin = None
if bterm is not None:
    pin = {{"net": bterm.getNet().getName(), "type": bterm.getSigType(), "shapes": len(bterm.getBPins())}}
summary = {{"masters": masters, "open_vmid": open_vmid, "vmid_pin": pin, "touchable": touchable}}
print({MARKER!r} + json.dumps(summary))
"""


class BlockError(Exception):
    pass


@dataclass
class Block:
    masters: Counter
    open_vmid: list = field(default_factory=list)
    vmid_pin: dict | None = None
    touchable: list = field(default_factory=list)


def read_block(odb_path: Path, openroad: str = "openroad") -> Block:
    """Masters, VMID pins left off the VMID net, the VMID block pin and the signal nets that are not
    dont_touch, read from a database by OpenROAD."""
    if not odb_path.is_file():
        raise BlockError(f"{odb_path}: no database (run make block)")
    if shutil.which(openroad) is None:
        raise BlockError(f"{openroad} is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "read_block.py"
        script.write_text(READ_BLOCK)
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
        data = json.loads(lines[0][len(MARKER):])
        return Block(Counter(data["masters"]), data["open_vmid"], data["vmid_pin"], data["touchable"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BlockError(f"{odb_path}: unreadable summary from openroad") from error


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


def check_vmid(block: Block) -> str:
    """One-line summary of a block whose every VMID pin is on the VMID net, which has a power pin."""
    if block.open_vmid:
        shown = ", ".join(sorted(block.open_vmid)[:5])
        raise BlockError(f"{len(block.open_vmid)} VMID pins are not on the VMID net: {shown}")
    pin = block.vmid_pin
    if pin is None:
        raise BlockError("the block has no VMID pin")
    if pin["net"] != "VMID" or pin["type"] != "POWER" or pin["shapes"] < 1:
        raise BlockError(f"the VMID pin is not a placed power pin on VMID: {pin}")
    return "VMID: every cell on the net, block pin present"


def check_nets(block: Block) -> str:
    """One-line summary of a block whose every signal net is dont_touch."""
    if block.touchable:
        shown = ", ".join(sorted(block.touchable)[:5])
        raise BlockError(f"{len(block.touchable)} signal nets are not dont_touch: {shown}")
    return "signal nets: all dont_touch"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m axtern.block")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="masters, VMID and dont_touch nets of a routed block")
    check.add_argument("odb", type=Path, nargs="?", default=FINAL_ODB)
    args = parser.parse_args(argv)

    try:
        block = read_block(args.odb)
        lines = [check_masters(block.masters), check_vmid(block), check_nets(block)]
    except BlockError as error:
        print(f"axtern.block: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
