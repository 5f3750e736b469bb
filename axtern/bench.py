import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from axtern import spice

KEYS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VMID")
SUPPLY_TOLERANCE_V = 1e-4       # environment against the header's .param vdd and vmid


class OneLineParser(argparse.ArgumentParser):
    """An argument parser that reports a bad argument in one line and exits with status 2."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


class BenchError(Exception):
    """A sign-off bench run whose netlist, header, folder or supplies are missing or disagree."""


@dataclass(frozen=True)
class Setting:
    netlist: Path
    header: Path
    header_text: str
    folder: Path
    vdd: float
    vmid: float


def read_text(path):
    """Return a file's text, raising BenchError for a missing, binary or unreadable file."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text file") from None
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error.strerror}") from None


def check_supplies(vdd, vmid):
    """Raise BenchError unless VDD is a positive number and VMID lies between 0 and VDD."""
    for name, value in (("VDD", vdd), ("VMID", vmid)):
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value} V is not a finite number")
    if vdd <= 0:
        raise BenchError(f"VDD = {vdd:g} V is not a positive supply")
    if not 0 < vmid < vdd:
        raise BenchError(f"VMID = {vmid:g} V does not lie between 0 and VDD = {vdd:g} V")


def header_supplies(text, where):
    """Return VDD and VMID from a header's ``.param vdd`` and ``.param vmid``."""
    params = spice.header_params(text)
    supplies = []
    for name in ("vdd", "vmid"):
        if name not in params:
            raise BenchError(f"{where} has no .param {name}")
        try:
            value = float(params[name])
        except ValueError:
            raise BenchError(f"{where}: .param {name} = {params[name]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: .param {name} = {params[name]} is not a finite number")
        supplies.append(value)
    return tuple(supplies)


def check_header(header_text, header, vdd, vmid):
    """Raise BenchError unless the header sets the supplies given, within SUPPLY_TOLERANCE_V."""
    check_supplies(vdd, vmid)
    for name, given, written in zip(("VDD", "VMID"), (vdd, vmid), header_supplies(header_text, header)):
        if abs(given - written) > SUPPLY_TOLERANCE_V:
            raise BenchError(f"{name} = {given:g} V from signoff, but {header} sets {written:g} V")


def signoff_setting(keys=KEYS):
    """Return the Setting of a sign-off bench run from its environment.

    Refuses a missing variable, supplies that are not numbers or not in order, a header that is
    missing, binary or sets other supplies, and a run folder that is not a folder.
    """
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vmid = float(os.environ["SIGNOFF_VMID"])
    except ValueError as error:
        raise BenchError(f"unreadable supply from signoff: {error}") from None
    check_supplies(vdd, vmid)
    header = Path(os.environ["SIGNOFF_HEADER"])
    header_text = read_text(header)
    check_header(header_text, header, vdd, vmid)
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")
    return Setting(Path(os.environ["SIGNOFF_NETLIST"]), header, header_text, folder, vdd, vmid)
