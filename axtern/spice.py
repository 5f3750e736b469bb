import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HEADER_NAME = "corner.spice"
DECK_NAME = "deck.sp"
LOG_NAME = "run.log"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

PARAM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*(\*+\s*)?(error\b|fatal\b)|\bfailed!|simulation interrupted",
                   re.IGNORECASE)
GENERIC_ERROR = re.compile(r"fatal error in ngspice", re.IGNORECASE)   # follows the line that names the cause


class SpiceError(RuntimeError):
    """An ngspice run that did not give a trustworthy set of figures."""


def model_library():
    """Return the path of the kit's combined model library, checked to exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = Path(root) / MODEL_LIBRARY
    if not path.is_file():
        raise SpiceError(f"model library {path} does not exist")
    return path


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def subckt_ports(text, cell, source="netlist"):
    """Return the ports of ``.subckt cell`` in a netlist, continuation lines included and
    parameters dropped.  A cell that is missing, defined twice or has no ports raises."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            found.append([port for port in ports if "=" not in port])
    if not found:
        raise SpiceError(f"{source} holds no .subckt {cell}")
    if len(found) > 1:
        raise SpiceError(f"{source} defines .subckt {cell} {len(found)} times")
    if not found[0]:
        raise SpiceError(f"{source}: .subckt {cell} has no ports")
    return found[0]


def header(process, temp, params):
    """Return the text of a corner header.

    ``process`` is a section of the combined library (tt, ss, ff, sf, fs),
    ``temp`` is in degrees C and ``params`` maps parameter names to numbers,
    written as ``.param`` lines (``vdd`` and ``vmid`` among them).
    """
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}; expected one of {', '.join(PROCESSES)}")
    if not _finite(temp):
        raise SpiceError(f"temperature {temp!r} is not a finite number")
    lines = [f".lib {model_library()} {process}", f".temp {float(temp):g}"]
    for name, value in params.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)):
            raise SpiceError(f"parameter name {name!r} is not a SPICE identifier")
        if not _finite(value):
            raise SpiceError(f"parameter {name} = {value!r} is not a finite number")
        lines.append(f".param {name} = {value!r}")
    return "\n".join(lines) + "\n"


def header_params(text):
    """Return the ``.param`` assignments of a header as text by lower-case name; as in
    ngspice, the last assignment of a name wins."""
    params = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            for name, value in PARAM.findall(words[1]):
                params[name.lower()] = value
    return params


def parse(text):
    """Return the ``name = value`` figures of an ngspice log as floats.

    An error line, a figure whose value is not a number and a name printed
    twice each raise :class:`SpiceError`.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SpiceError(f"ngspice reported an error on log line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} on log line {number} does not parse: {line.strip()}") from None
        if not math.isfinite(figure):
            raise SpiceError(f"figure {name} on log line {number} is not finite: {line.strip()}")
        if name in figures:
            raise SpiceError(f"figure {name} is printed twice")
        figures[name] = figure
    return figures


def execute(executable, folder, timeout, name=DECK_NAME):
    """Run deck.sp in ``folder`` in batch mode with one thread and write run.log; return the log.

    ``name`` is what a time-out or a non-zero exit is reported as.  The process group is killed
    at the time-out, so no ngspice is left running.
    """
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen([executable, "-b", DECK_NAME], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        raise SpiceError(f"{name} timed out after {timeout} s in {folder}") from None

    log = stdout + "\n" + stderr
    (folder / LOG_NAME).write_text(log)
    if process.returncode != 0:
        cause = first_error(log)
        where = f"{cause} (in {folder / LOG_NAME})" if cause else f"see {folder / LOG_NAME}"
        raise SpiceError(f"{name} exited with status {process.returncode}: {where}")
    return log


def first_error(log):
    """Return the first error line of an ngspice log that names a cause, or None."""
    for line in log.splitlines():
        if ERROR.search(line) and not GENERIC_ERROR.search(line):
            return line.strip()
    return None


def run(deck, folder, corner, expect=(), timeout=900, ngspice="ngspice"):
    """Run ``deck`` in ``folder`` with the header text ``corner``; return its figures.

    The deck includes ``corner.spice`` (the header, see :func:`header`) and
    prints each figure as ``name = value`` (``meas``, ``print`` or ``echo``).
    It runs in batch mode with one thread.  The folder loses an earlier
    run's files and receives the deck, the header, a ``.spiceinit`` and
    ``run.log``.  Every name in ``expect`` must be among the figures.
    Raises :class:`SpiceError` on a missing ngspice or deck, a folder that
    cannot be written, a non-zero exit, an error line, a time-out, a garbled
    figure or a missing one.
    """
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"ngspice executable {ngspice!r} not found")

    deck = Path(deck)
    folder = Path(folder)
    if not deck.is_file():
        raise SpiceError(f"deck {deck} does not exist")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name in (DECK_NAME, HEADER_NAME, LOG_NAME):
            (folder / name).unlink(missing_ok=True)
        shutil.copyfile(deck, folder / DECK_NAME)
        (folder / HEADER_NAME).write_text(corner)
        (folder / ".spiceinit").write_text(SPICEINIT)
    except OSError as error:
        raise SpiceError(f"cannot prepare the run folder {folder}: {error.strerror or error}") from None

    log = execute(executable, folder, timeout, str(deck))
    try:
        figures = parse(log)
    except SpiceError as error:
        raise SpiceError(f"{deck} in {folder}: {error}") from None

    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{deck} in {folder} did not print {', '.join(missing)}")
    return figures
