import argparse
import array
import itertools
import json
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axtern import bench, definition, levels, liberty_reader, spice, tdpl

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "char"

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_GRID_CELL = "sky130_fd_sc_hd__inv_1"
TEMPLATE = "del_1_7_7"
GRID_SIZE = 7
CENTRE = (3, 3)                 # grid point of the Verilog delays and the arcs bench
CAPACITANCE_POINT = (3, 0)      # centre slew and smallest load

MAX_STEP = 25e-12               # R7 asks for 100 ps or less; at 50 ps a YN rise slew of axt_and2n_1 was 4% off
EDGE_START = 0.2e-9
SLEW_SHARE = 0.6                # a linear ramp spends 60% of its time between 20 and 80%
WINDOW_STEPS = 1000             # a short window gets a finer step than MAX_STEP, for fast edges
SETTLE_KOHM = 400               # first guess of the window after the ramp, per unit of load
SETTLE_FLOOR = 1e-9
SETTLE_TRIES = 6                # each try doubles the window
SETTLE_SHARE = 0.005            # output may still move this share of VDD over the last quarter
SWITCH_SHARE = 0.5              # an output must cover this share of its nominal step

LEVELS = (0, 1, 2)
BINARY = (0, 2)
PAIRS = ((0, 1), (1, 0), (1, 2), (2, 1), (0, 2), (2, 0))
POWERED = ("VPWR", "VMID")      # supplies whose current is counted as the cell's power
# The kit's metal resistor models carry tref, and its diode models set IKR to 0, which only
# drops high injection in reverse bias.
HARMLESS = re.compile(r"^Warning: (Model issue on line \d+ :|[\w.]+:ndiode: IKR too small - model effect disabled!)$")
RESULT = re.compile(r"^axt_(run|leak|unsettled)\s+(.*)$")


class CharacteriseError(Exception):
    """A characterisation that cannot give a trustworthy table."""


class MeasureError(CharacteriseError):
    """A waveform that does not have the edge being measured."""


# CELLS

@dataclass(frozen=True)
class CellModel:
    name: str
    inputs: tuple = ()          # independent pins, each stepped over every level pair
    outputs: dict = field(default_factory=dict)       # pin: Liberty function, or None
    complements: dict = field(default_factory=dict)   # pin: the pin it complements, always 2 - level
    network: object = None      # the evaluator's network, the reference for output levels
    binary: frozenset = frozenset()                   # pins that only take levels 0 and 2

    @property
    def pins(self):
        return self.inputs + tuple(self.complements) + tuple(self.outputs)

    def input_levels(self, assignment):
        driven = dict(assignment)
        for pin, partner in self.complements.items():
            driven[pin] = 2 - assignment[partner]
        return driven

    def levels(self, pin):
        return BINARY if pin in self.binary else LEVELS

    def logic(self, assignment):
        if self.network is None:
            return {}
        return tdpl.evaluate(self.network, self.input_levels(assignment))


def cell_model(name, cells=definition.CELLS):
    """Return the characterisation model of a cell from its definition, its output levels from the evaluator."""
    try:
        defined = definition.cell(name, cells)
    except definition.DefinitionError as error:
        raise CharacteriseError(f"no characterisation data for {name}: {error}") from None
    if defined.kind in definition.WITHOUT_PINS:
        return CellModel(name)
    if defined.kind == "antenna":
        return CellModel(name, defined.inputs)      # pins with a capacitance and no arc

    try:
        reference = tdpl.cell(name)
    except tdpl.EvaluationError as error:
        raise CharacteriseError(f"{name}: {error}") from None
    network = reference.network
    functions = {pin.name: pin.liberty for pin in defined.outputs}
    if set(functions) != set(network.outputs):
        raise CharacteriseError(f"{name}: the definition's outputs are {sorted(functions)}, "
                                f"but the evaluator's are {sorted(network.outputs)}")
    complements = {pin: partner for pin, partner in network.complements.items() if pin not in reference.inputs}
    return CellModel(name, tuple(reference.inputs), functions, complements, network,
                     frozenset(network.binary_pins))


@dataclass(frozen=True)
class Case:
    pin: str
    start: int
    end: int
    side: tuple                 # (pin, level) of the other inputs
    outputs: tuple              # (pin, level before, level after) of each output that moves

    @property
    def label(self):
        side = "".join(f" {pin}={level}" for pin, level in self.side)
        return f"{self.pin} {self.start}->{self.end}{side}"


def cases(cell):
    """Return every input step of ``cell`` that moves an output, in a fixed order.

    A cell with no output gets every level pair of each input, for its pin capacitance.
    """
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for side_levels in itertools.product(*(cell.levels(other) for other in others)):
            side = tuple(zip(others, side_levels))
            for start, end in PAIRS:
                if start not in cell.levels(pin) or end not in cell.levels(pin):
                    continue
                before = cell.logic({pin: start, **dict(side)})
                after = cell.logic({pin: end, **dict(side)})
                moved = tuple((out, before[out], after[out]) for out in cell.outputs
                              if before[out] != after[out])
                if moved or not cell.outputs:
                    found.append(Case(pin, start, end, side, moved))
    return found


def supply_driven(cell, assignment, output):
    """Return True when only fixed levels, no input pin, pass to ``output`` at ``assignment``."""
    levels = cell.input_levels(assignment)
    sources = [branch.source for branch in cell.network.outputs[output]
               if tdpl.transmits(cell.network, branch, levels)]
    if not sources:
        raise CharacteriseError(f"{cell.name}: nothing drives {output} at {levels}")
    return all(isinstance(source, int) for source in sources)


def gates_only(cell, pin):
    """Return True when ``pin`` is the source of no pass branch, so it drives only gates (or, in a
    cell with no network, such as the antenna diode, only a junction)."""
    if cell.network is None:
        return True
    return all(branch.source != pin for branches in cell.network.outputs.values() for branch in branches)


def case_records(steps):
    return [{"pin": case.pin, "start": case.start, "end": case.end, "side": [list(s) for s in case.side],
             "outputs": [list(o) for o in case.outputs]} for case in steps]


def states(cell):
    """Return every static input state of ``cell`` as a dict of levels, complements included."""
    return [cell.input_levels(dict(zip(cell.inputs, combination)))
            for combination in itertools.product(*(cell.levels(pin) for pin in cell.inputs))]


# KIT GRID

def kit_grid(path=None):
    """Return the input slews (ns) and loads (pF) of the kit's inv_1 delay tables.

    Raises CharacteriseError when the library, the cell or a 7-point index is missing.
    """
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CharacteriseError("PDK_ROOT is not set, so the kit's Liberty cannot be read")
        path = Path(root) / KIT_LIBRARY
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} does not exist")
    text = path.read_text()
    start = text.find(f'cell ("{KIT_GRID_CELL}")')
    if start < 0:
        raise CharacteriseError(f"{path} has no cell {KIT_GRID_CELL}")
    table = re.compile(r'cell_rise\s*\("' + TEMPLATE + r'"\)\s*\{\s*index_1\("([^"]*)"\);\s*'
                       r'index_2\("([^"]*)"\);')
    match = table.search(text, start)
    if match is None:
        raise CharacteriseError(f"{path}: {KIT_GRID_CELL} has no {TEMPLATE} cell_rise table")
    grid = []
    for index in match.groups():
        try:
            values = tuple(float(value) for value in index.split(","))
        except ValueError:
            raise CharacteriseError(f"{path}: unreadable index {index!r}") from None
        if len(values) != GRID_SIZE or any(b <= a for a, b in zip(values, values[1:])):
            raise CharacteriseError(f"{path}: index {index!r} is not {GRID_SIZE} rising values")
        grid.append(values)
    return tuple(grid)


# WAVEFORMS

def read_raw(path):
    """Return the vectors of a binary ngspice raw file by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} was not written")
    data = path.read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise CharacteriseError(f"{path} is not a binary raw file")
    header = data[:split].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
    if not count or not points or "complex" in header.lower().split("flags:")[-1].split("\n")[0]:
        raise CharacteriseError(f"{path}: unreadable raw header")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.MULTILINE)
    if len(names) != count:
        raise CharacteriseError(f"{path}: {len(names)} variable names for {count} variables")
    values = array.array("d")
    body = data[split + len(marker):]
    if len(body) != 8 * count * points:
        raise CharacteriseError(f"{path}: {len(body)} bytes of data for {count} x {points} values")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    return {name.lower(): values[index::count] for index, name in enumerate(names)}


def crossing(times, values, level, rising, after=None):
    """Return the first time (after ``after``) at which ``values`` crosses ``level`` in one direction."""
    for k in range(1, len(times)):
        if after is not None and times[k] < after:
            continue
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"the waveform never crosses {level:.4g} V {direction}")


def edge(times, values, nominal_step, settle_limit, ramp_end=None):
    """Return the midpoint time and the 20-80% slew of a settled step of ``values``.

    The step runs from the first to the last value.  A step shorter than half
    its nominal size, or one still moving by more than ``settle_limit`` over
    the last quarter of the time after ``ramp_end``, raises MeasureError.
    """
    if len(times) < 3 or len(times) != len(values):
        raise MeasureError("the waveform has too few points")
    first, last = values[0], values[-1]
    step = last - first
    if abs(step) < SWITCH_SHARE * abs(nominal_step) or step * nominal_step <= 0:
        raise MeasureError(f"the output moved {step:.4g} V of a {nominal_step:.4g} V step")
    ramp_end = times[0] if ramp_end is None else ramp_end
    late = ramp_end + 0.75 * (times[-1] - ramp_end)
    quarter = next(k for k, t in enumerate(times) if t >= late)
    share = (late - times[quarter - 1]) / (times[quarter] - times[quarter - 1]) if quarter else 0.0
    value_late = values[quarter - 1] + share * (values[quarter] - values[quarter - 1]) if quarter else values[0]
    if abs(last - value_late) > settle_limit:
        raise MeasureError(f"the output is still moving {abs(last - value_late):.4g} V "
                           "over the last quarter of the window")
    rising = step > 0
    middle = crossing(times, values, first + 0.5 * step, rising)
    low = crossing(times, values, first + 0.2 * step, rising)
    high = crossing(times, values, first + 0.8 * step, rising, after=low)
    return middle, high - low


def integral(times, values, start=None, end=None):
    def value_at(k, t):
        share = (t - times[k - 1]) / (times[k] - times[k - 1])
        return values[k - 1] + share * (values[k] - values[k - 1])

    total = 0.0
    for k in range(1, len(times)):
        if start is not None and times[k] <= start:
            continue
        if end is not None and times[k - 1] >= end:
            break
        left = times[k - 1] if start is None else max(times[k - 1], start)
        right = times[k] if end is None else min(times[k], end)
        total += 0.5 * (value_at(k, left) + value_at(k, right)) * (right - left)
    return total


# DECK

@dataclass(frozen=True)
class Supply:
    vdd: float
    vmid: float

    def volts(self, level):
        return (0.0, self.vmid, self.vdd)[level]


def _pwl(start_volts, end_volts, ramp):
    if ramp is None:
        return f"[ 0 {start_volts!r} 1 {start_volts!r} ]"
    return f"[ 0 {start_volts!r} {EDGE_START!r} {start_volts!r} $&tend {end_volts!r} ]"


def deck(cell, ports, supply, grid, steps, step=MAX_STEP, window_steps=WINDOW_STEPS):
    """Return the text of one characterisation deck of ``cell``.

    It runs an operating point for every static state, then for every case
    in ``steps`` and every grid point a transient that is lengthened until
    the outputs settle, written to raw files run<N>.
    """
    known = set(cell.pins) | set(levels.SUPPLIES) | set(levels.WELLS)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharacteriseError(f"{cell.name} has ports {', '.join(unknown)} that the characteriser does not know")
    slews, loads = grid
    driven = cell.inputs + tuple(cell.complements)
    lines = [
        f"axtern characterisation of {cell.name}",
        ".include corner.spice",
        ".include cell.spice",
        ".option gmin=1e-15 method=gear",
        "",
        "vpwr VPWR 0 {vdd}",
        "vmid VMID 0 {vmid}",
        "vgnd VGND 0 0",
    ]
    lines += [f"v_{pin} {pin} 0 pwl(0 0 1 0)" for pin in driven]
    lines += [f"c_{pin} {pin} 0 1f" for pin in cell.outputs]
    lines.append(f"xdut {' '.join(levels.WELLS.get(port, port) for port in ports)} {cell.name}")
    saved = " ".join([f"v({pin})" for pin in driven + tuple(cell.outputs)]
                     + [f"i({name.lower()})" for name in POWERED]
                     + [f"i(v_{pin})" for pin in driven])

    # ngspice cannot index a vector of one value, so each list carries its last value twice.
    lines += [
        "",
        ".control",
        "set noaskquit",
        "set filetype=binary",
        f"compose slews values {' '.join(f'{value:g}n' for value in slews + slews[-1:])}",
        f"compose loads values {' '.join(f'{value:g}p' for value in loads + loads[-1:])}",
        "let run = 0",
    ]

    # STATIC STATES
    for number, state in enumerate(states(cell)):
        for pin in driven:
            lines.append(f"alter @v_{pin}[pwl] = {_pwl(supply.volts(state[pin]), None, None)}")
        lines += ["op", "let ipwr = i(vpwr)", "let imid = i(vmid)"]
        lines += [f"let input_{pin} = i(v_{pin})" for pin in driven]
        inputs = "".join(f" $&input_{pin}" for pin in driven)
        lines += [f"echo \"axt_leak {number} $&ipwr $&imid{inputs}\"", "destroy all"]

    # STEPS OVER THE GRID
    settle = SETTLE_SHARE * supply.vdd
    for number, case in enumerate(steps):
        base = dict(case.side)
        before = cell.input_levels({**base, case.pin: case.start})
        after = cell.input_levels({**base, case.pin: case.end})
        lines.append(f"* case {number}: {case.label}")
        lines += ["let i = 0", f"while i lt {len(slews)}",
                  f"  let tend = {EDGE_START!r} + slews[i] / {SLEW_SHARE}"]
        for pin in driven:
            if before[pin] == after[pin]:
                wave = _pwl(supply.volts(before[pin]), None, None)
            else:
                wave = _pwl(supply.volts(before[pin]), supply.volts(after[pin]), True)
            lines.append(f"  alter @v_{pin}[pwl] = {wave}")
        # The end is held to the target level, not to the distance moved, because an output of a
        # non-monotone cell (axt_cyc1_1) passes another level on the way and may rest there a while.
        checks = " and ".join(
            f"(abs(v({out})[length(time) - 1] - {supply.volts(end)!r}) lt "
            f"{SWITCH_SHARE * abs(supply.volts(end) - supply.volts(start))!r})"
            f" and (abs(v({out})[length(time) - 1] - late_{out}) lt {settle!r})"
            for out, start, end in case.outputs)
        lines += [
            "  let j = 0",
            f"  while j lt {len(loads)}",
            "    let cl = loads[j]",
        ]
        lines += [f"    alter c_{out} c = $&cl" for out in cell.outputs]
        lines += [
            f"    let tstop = tend + {SETTLE_FLOOR!r} + {SETTLE_KOHM * 1e3!r} * cl",
            "    let tries = 0",
            "    let settled = 0",
            "    while settled lt 1",
            "      let tcheck = tend + 0.75 * (tstop - tend)",
            f"      let tmax = tstop / {window_steps}",
            f"      if tmax gt {step!r}",
            f"        let tmax = {step!r}",
            "      end",
            "      tran 1p $&tstop 0 $&tmax",
        ]
        lines += [f"      meas tran late_{out} find v({out}) at=$&tcheck" for out, _, _ in case.outputs]
        lines += [
            f"      let ok = {checks or 1}",
            "      set okay = $&ok",
            "      if $okay",
            f"        write run$&run {saved}",
            "      end",
            "      setplot const",
            "      destroy all",
            "      if $okay",
            "        let settled = 1",
            "      else",
            "        let tstop = 2 * tstop",
            "        let tries = tries + 1",
            f"        if tries ge {SETTLE_TRIES}",
            f"          echo \"axt_unsettled {number} $&i $&j\"",
            "          let settled = 1",
            "        end",
            "      end",
            "    end",
            "    if $okay",
            f"      echo \"axt_run $&run {number} $&i $&j\"",
            "    end",
            "    let run = run + 1",
            "    let j = j + 1",
            "  end",
            "  let i = i + 1",
            "end",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN

def run_ngspice(folder, timeout, ngspice="ngspice"):
    """Run deck.sp in ``folder`` with one thread; return the log, raising on any failure."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise CharacteriseError(f"ngspice executable {ngspice!r} not found")
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    try:
        return spice.execute(executable, folder, timeout, "ngspice")
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def parse_log(log, where):
    """Return the run and leakage lines of a characterisation log.

    An error line, an unsettled run or a garbled result line raises.
    """
    runs, leaks = {}, {}
    for number, line in enumerate(log.splitlines(), 1):
        warning = line.lstrip().lower().startswith("warning") and not HARMLESS.match(line.strip())
        if spice.ERROR.search(line) or warning:
            raise CharacteriseError(f"{where}: ngspice log line {number}: {line.strip()}")
        match = RESULT.match(line.strip())
        if not match:
            continue
        kind, fields = match.group(1), match.group(2).split()
        if kind == "unsettled":
            raise CharacteriseError(f"{where}: outputs of case {fields[0]} at grid point "
                                    f"({' '.join(fields[1:])}) did not settle in {SETTLE_TRIES} tries")
        try:
            if kind == "run" and len(fields) == 4:
                runs[fields[0]] = tuple(int(float(value)) for value in fields[1:])
            elif kind == "leak" and len(fields) >= 3:
                leaks[int(float(fields[0]))] = tuple(float(value) for value in fields[1:])
            else:
                raise ValueError
        except ValueError:
            raise CharacteriseError(f"{where}: garbled result on log line {number}: {line.strip()}") from None
    return runs, leaks


def measure_run(vectors, cell, case, supply, load_pf, slew_ns, static_w, static_inputs):
    """Return delay, slew and energy of each moving output, and each driven pin's charge.

    The final state's static supply power and input currents are taken off
    over the window, so that a state with an input at level 1 adds nothing.
    """
    times = vectors.get("time")
    if times is None:
        raise CharacteriseError("the run has no time vector")

    def vector(name):
        for key in (name, f"v({name})", f"i({name.removesuffix('#branch')})"):
            if key in vectors:
                return vectors[key]
        raise CharacteriseError(f"the run has no vector {name}")

    base = dict(case.side)
    before = cell.input_levels({**base, case.pin: case.start})
    after = cell.input_levels({**base, case.pin: case.end})
    step_in = supply.volts(case.end) - supply.volts(case.start)
    rising_in = step_in > 0
    input_middle = crossing(times, vector(case.pin.lower()),
                            supply.volts(case.start) + 0.5 * step_in, rising_in)
    input_slew = (crossing(times, vector(case.pin.lower()), supply.volts(case.start) + 0.8 * step_in, rising_in)
                  - crossing(times, vector(case.pin.lower()), supply.volts(case.start) + 0.2 * step_in, rising_in))
    if abs(input_slew - slew_ns * 1e-9) > 0.01 * slew_ns * 1e-9:
        raise MeasureError(f"the input's 20-80% time is {input_slew * 1e12:.4g} ps, not the index's "
                           f"{slew_ns * 1e3:.4g} ps")

    outputs = {}
    for out, start, end in case.outputs:
        nominal = supply.volts(end) - supply.volts(start)
        middle, slew = edge(times, vector(out.lower()), nominal, SETTLE_SHARE * supply.vdd,
                            EDGE_START + slew_ns * 1e-9 / SLEW_SHARE)
        outputs[out] = {"edge": "rise" if end > start else "fall", "delay": middle - input_middle,
                        "slew": slew, "step": nominal}

    # The load's C V^2 is the supplies' only where they alone drive the output at its higher level.
    # A load charged through a pass device from an input is paid for by the input's driver.
    volts = {"VPWR": supply.vdd, "VMID": supply.vmid}
    power = [sum(-volts[name] * vector(f"{name.lower()}#branch")[k] for name in POWERED)
             for k in range(len(times))]
    window = times[-1] - EDGE_START
    load_energy = 0.0
    for out, start, end in case.outputs:
        high = {**base, case.pin: case.end if end > start else case.start}
        if supply_driven(cell, high, out):
            load_energy += 0.5 * load_pf * 1e-12 * outputs[out]["step"] ** 2
    energy = integral(times, power, EDGE_START) - static_w * window - load_energy

    # A pin that only drives gates gives its charge over the whole window, because the Miller charge
    # of a slow output edge (NTI A 0->1) comes after the ramp. For a pass source the window stops at
    # the ramp's end, since later current is the load charged through the pass device.
    charges = {}
    for pin in cell.inputs + tuple(cell.complements):
        swing = supply.volts(after[pin]) - supply.volts(before[pin])
        if swing:
            end = times[-1] if gates_only(cell, pin) else EDGE_START + slew_ns * 1e-9 / SLEW_SHARE
            charge = -(integral(times, vector(f"v_{pin.lower()}#branch"), EDGE_START, end)
                       - static_inputs[pin] * (end - EDGE_START))
            charges[pin] = charge / swing
    return {"outputs": outputs, "energy": energy, "capacitance": charges}


def characterise(cell_name, netlist, header_text, supply, folder, grid=None, step=MAX_STEP,
                 timeout=3600, ngspice="ngspice", select=None, window_steps=WINDOW_STEPS):
    """Characterise one cell at one corner in one ngspice process; return the result record.

    ``select``, a test on each Case, limits the run to some steps; such a
    result cannot be made into Liberty.
    """
    cell = cell_model(cell_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} does not exist; run signoff extract first")
    grid = grid or kit_grid()
    try:
        ports = spice.subckt_ports(netlist.read_text(), cell_name, str(netlist))
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    for pin in cell.pins:
        if pin not in ports:
            raise CharacteriseError(f"{netlist}: {cell_name} has no port {pin}")
    steps = [case for case in cases(cell) if select is None or select(case)]

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist, folder / "cell.spice")
    (folder / spice.HEADER_NAME).write_text(header_text)
    (folder / spice.DECK_NAME).write_text(deck(cell, ports, supply, grid, steps, step, window_steps))
    log = run_ngspice(folder, timeout, ngspice)
    runs, leaks = parse_log(log, f"{cell_name} in {folder}")

    static = states(cell)
    leakage = []
    for number, state in enumerate(static):
        if number not in leaks:
            raise CharacteriseError(f"{cell_name}: no operating point for state {number}")
        driven = cell.inputs + tuple(cell.complements)
        if len(leaks[number]) != 2 + len(driven):
            raise CharacteriseError(f"{cell_name}: state {number} has {len(leaks[number])} currents, "
                                    f"not {2 + len(driven)}")
        ipwr, imid = leaks[number][:2]
        power = -(ipwr * supply.vdd + imid * supply.vmid) * 1e9
        leakage.append({"state": state, "power_nw": power if power else 0.0,
                        "input_currents": dict(zip(driven, leaks[number][2:]))})

    slews, loads = grid
    records = []
    seen = set()
    for name, (number, i, j) in sorted(runs.items(), key=lambda item: item[1]):
        if not 0 <= number < len(steps) or not 0 <= i < len(slews) or not 0 <= j < len(loads):
            raise CharacteriseError(f"{cell_name}: run {name} is outside the cases and grid")
        case = steps[number]
        end_state = cell.input_levels({**dict(case.side), case.pin: case.end})
        final = leakage[static.index(end_state)]
        try:
            measured = measure_run(read_raw(folder / f"run{name}"), cell, case, supply, loads[j], slews[i],
                                   final["power_nw"] * 1e-9, final["input_currents"])
        except MeasureError as error:
            raise CharacteriseError(f"{cell_name} {case.label} at grid ({i}, {j}): {error}") from None
        records.append({"case": number, "slew": i, "load": j, **measured})
        seen.add((number, i, j))
    missing = [(number, i, j) for number in range(len(steps)) for i in range(len(slews))
               for j in range(len(loads)) if (number, i, j) not in seen]
    if missing:
        number, i, j = missing[0]
        raise CharacteriseError(f"{cell_name}: {len(missing)} runs missing, the first "
                                f"{steps[number].label} at grid ({i}, {j})")
    for raw in folder.glob("run[0-9]*"):
        raw.unlink()

    return {
        "cell": cell_name,
        "vdd": supply.vdd,
        "vmid": supply.vmid,
        "max_step": step,
        "grid": {"slew_ns": list(slews), "load_pf": list(loads)},
        "cases": case_records(steps),
        "runs": records,
        "leakage": leakage,
    }


# WORST OVER PAIRS

def worst_tables(result, cell=None, select=None):
    """Return the Liberty tables of a result, each entry the worst over its level pairs.

    Keys are (input pin, output pin); each value holds the timing sense and,
    per output edge, 7 x 7 lists of delay and slew (ns) and energy (pJ).
    Energy is the worst over the steps between levels 0 and 2 only, the edges
    that Liberty's function describes, and a run that moves two outputs gives
    each half its energy.  Every case must have run at every
    grid point, or CharacteriseError is raised.
    """
    cell = cell or cell_model(result["cell"])
    slews, loads = result["grid"]["slew_ns"], result["grid"]["load_pf"]
    expected = [case for case in cases(cell) if select is None or select(case)]
    recorded = [Case(c["pin"], c["start"], c["end"], tuple(tuple(s) for s in c["side"]),
                     tuple(tuple(o) for o in c["outputs"])) for c in result["cases"]]
    if recorded != expected:
        raise CharacteriseError(f"{result['cell']}: the recorded level pairs are not the cell's")
    by_point = {}
    for record in result["runs"]:
        key = (record["case"], record["slew"], record["load"])
        if key in by_point:
            raise CharacteriseError(f"{result['cell']}: case {record['case']} ran twice at one grid point")
        by_point[key] = record

    tables = {}
    for number, case in enumerate(expected):
        rising_in = case.end > case.start
        binary = all(level != 1 for level in (case.start, case.end) + tuple(level for _, level in case.side))
        for out, start, end in case.outputs:
            edge_name = "rise" if end > start else "fall"
            arc = tables.setdefault((case.pin, out), {"senses": set(), "rise": None, "fall": None})
            arc["senses"].add("positive_unate" if (end > start) == rising_in else "negative_unate")
            if arc[edge_name] is None:
                arc[edge_name] = {kind: [[None] * len(loads) for _ in slews]
                                  for kind in ("delay", "slew", "energy")}
                arc[edge_name]["pairs"] = [[None] * len(loads) for _ in slews]
            table = arc[edge_name]
            for i in range(len(slews)):
                for j in range(len(loads)):
                    record = by_point.get((number, i, j))
                    if record is None:
                        raise CharacteriseError(f"{result['cell']}: {case.label} is missing at grid ({i}, {j})")
                    measured = record["outputs"].get(out)
                    if measured is None or measured["edge"] != edge_name:
                        raise CharacteriseError(f"{result['cell']}: {case.label} has no {out} {edge_name}")
                    values = {"delay": measured["delay"] * 1e9, "slew": measured["slew"] * 1e9,
                              "energy": record["energy"] * 1e12 / len(case.outputs)}
                    for kind, value in values.items():
                        if not math.isfinite(value):
                            raise CharacteriseError(f"{result['cell']}: {kind} of {case.label} is not finite")
                        if kind == "energy" and not binary:
                            continue
                        if table[kind][i][j] is None or value > table[kind][i][j]:
                            table[kind][i][j] = value
                            if kind == "delay":
                                table["pairs"][i][j] = case.label
    for (pin, out), arc in tables.items():
        for edge_name in ("rise", "fall"):
            if arc[edge_name] is not None and arc[edge_name]["energy"][0][0] is None:
                raise CharacteriseError(f"{result['cell']}: no step between levels 0 and 2 moves {out} "
                                        f"({edge_name}) from {pin}, so there is no energy table")
        senses = arc.pop("senses")
        arc["sense"] = senses.pop() if len(senses) == 1 else "non_unate"
    return tables


def with_complements(cell, tables):
    """Return the tables with an arc from each complement pin, its pair's tables with the opposite sense.

    A complement pin moves with its pair, both midpoints at the same time.
    """
    flipped = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}
    timing = dict(tables)
    for pin, partner in cell.complements.items():
        for (related, out), arc in tables.items():
            if related == partner:
                timing[(pin, out)] = {**arc, "sense": flipped[arc["sense"]]}
    return timing


def pin_capacitance(result, cell=None, point=CAPACITANCE_POINT):
    """Return each driven pin's rise and fall capacitance (pF), the worst over pairs.

    It is taken at ``point`` of the result's grid, by default the centre slew
    and the smallest load; a pin with no rise or no fall there raises
    CharacteriseError.
    """
    cell = cell or cell_model(result["cell"])
    steps = result["cases"]
    found = {}
    for record in result["runs"]:
        if (record["slew"], record["load"]) != point:
            continue
        case = steps[record["case"]]
        for pin, capacitance in record["capacitance"].items():
            partner = cell.complements.get(pin)
            rising = (case["end"] > case["start"]) != (partner is not None)
            key = "rise" if rising else "fall"
            entry = found.setdefault(pin, {"rise": None, "fall": None})
            value = capacitance * 1e12
            if entry[key] is None or value > entry[key]:
                entry[key] = value
    for pin in cell.inputs + tuple(cell.complements):
        entry = found.get(pin)
        if entry is None or entry["rise"] is None or entry["fall"] is None:
            raise CharacteriseError(f"{result['cell']}: no rise and fall charge for pin {pin}")
    return found


# ARCS BENCH

CHECK_STEP = 10e-12
CHECK_WINDOW_STEPS = 5000      # finer than the characteriser's, so the bench is a second simulation
CHECKED_TABLES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "slew"),   # apart from the writer's
                  "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "slew")}
ARC_LIMIT_PCT = 5.0
ARC_LIMIT_PS = 2.0
CAPACITANCE_LIMIT_PCT = 5.0
SIGNOFF_KEYS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_VMID")


def compare(table_ns, simulated_ns):
    """Return (error in %, error in ps, off), off when both limits are exceeded."""
    error_ps = abs(table_ns - simulated_ns) * 1e3
    error_pct = 100.0 * error_ps / abs(simulated_ns * 1e3) if simulated_ns else math.inf
    return error_pct, error_ps, error_pct > ARC_LIMIT_PCT and error_ps > ARC_LIMIT_PS


def check(cell_name, netlist, header_text, supply, folder, library_path, step=CHECK_STEP, grid=None):
    """Re-simulate every Liberty timing table and pin capacitance of a cell, over every level pair.

    Tables are taken at the grid centre and capacitances at the centre slew
    and smallest load.  Returns the bench figures: tables compared, tables
    off by more than 5% and 2 ps, the worst errors, pin capacitances off by
    more than 5%, and the largest static supply current.
    """
    cell = cell_model(cell_name)
    try:
        library = liberty_reader.parse(Path(library_path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{library_path}: {error}") from None
    maps = {values[0]: values[1:] for values in library.complex.get("voltage_map", []) if values}
    for name, value in (("VPWR", supply.vdd), ("VMID", supply.vmid)):
        try:
            (text,) = maps[name]
            written = float(text)
        except (KeyError, ValueError):
            raise CharacteriseError(f"{library_path}: no readable voltage_map of {name}") from None
        if not math.isfinite(written) or abs(written - value) > 1e-6:
            raise CharacteriseError(f"{library_path}: {name} is {text} V, the corner's {value} V")
    slews, loads = grid or kit_grid()
    if CAPACITANCE_POINT[0] != CENTRE[0]:
        raise CharacteriseError("the capacitance and the tables are not taken at one slew")
    points = ((slews[CENTRE[0]],), (loads[CAPACITANCE_POINT[1]], loads[CENTRE[1]]))
    result = characterise(cell_name, netlist, header_text, supply, folder, grid=points, step=step,
                          window_steps=CHECK_WINDOW_STEPS)

    figures = {"tables": 0, "tables_off": 0, "worst_error_pct": 0.0, "worst_error_ps": 0.0,
               "capacitances": 0, "capacitance_off": 0, "worst_capacitance_error_pct": 0.0}
    if cell.inputs:
        figures.update(capacitance_errors(library, cell, pin_capacitance(result, cell, point=(0, 0))))
        simulated = with_complements(cell, worst_tables(result, cell))
        written = liberty_reader.arcs(library, cell_name)
        if set(simulated) != set(written):
            raise CharacteriseError(f"{cell_name}: Liberty arcs {sorted(written)} are not the cell's {sorted(simulated)}")
        for key, arc in sorted(simulated.items()):
            for name, (edge_name, kind) in CHECKED_TABLES.items():
                index_1, index_2, rows = written[key][name]
                if abs(index_1[CENTRE[0]] - slews[CENTRE[0]]) > 1e-9 or abs(index_2[CENTRE[1]] - loads[CENTRE[1]]) > 1e-9:
                    raise CharacteriseError(f"{cell_name} {name}: the table's centre is not the kit grid's")
                error_pct, error_ps, off = compare(rows[CENTRE[0]][CENTRE[1]], arc[edge_name][kind][0][1])
                figures["tables"] += 1
                figures["tables_off"] += off
                figures["worst_error_pct"] = max(figures["worst_error_pct"], error_pct)
                figures["worst_error_ps"] = max(figures["worst_error_ps"], error_ps)
    figures["supply_current_na"] = max(abs(entry["power_nw"]) for entry in result["leakage"]) / supply.vdd
    return figures


def capacitance_errors(library, cell, simulated):
    """Return the count of Liberty pin capacitances compared, those more than 5% off, and the worst error."""
    figures = {"capacitances": 0, "capacitance_off": 0, "worst_capacitance_error_pct": 0.0}
    written = library.one("cell", cell.name)
    for pin, edges in sorted(simulated.items()):
        group = written.one("pin", pin)
        for edge_name in ("rise", "fall"):
            try:
                value = float(group.attributes[f"{edge_name}_capacitance"])
            except (KeyError, ValueError):
                raise liberty_reader.LibertyError(f"{cell.name} pin {pin}: no readable {edge_name}_capacitance") from None
            if not edges[edge_name] > 0:
                raise CharacteriseError(f"{cell.name} pin {pin}: simulated {edge_name} capacitance "
                                        f"{edges[edge_name]:.4g} pF is not positive")
            error_pct = 100.0 * abs(value - edges[edge_name]) / edges[edge_name]
            figures["capacitances"] += 1
            figures["capacitance_off"] += error_pct > CAPACITANCE_LIMIT_PCT
            figures["worst_capacitance_error_pct"] = max(figures["worst_capacitance_error_pct"], error_pct)
    return figures


def signoff_environment():
    try:
        setting = bench.signoff_setting(SIGNOFF_KEYS)
    except bench.BenchError as error:
        raise CharacteriseError(str(error)) from None
    return (setting.netlist, setting.header_text, setting.folder, os.environ["SIGNOFF_CORNER"],
            Supply(setting.vdd, setting.vmid))


# COMMAND

def corner_supply(name):
    corner = levels.corner(name)
    return corner, Supply(corner.vdd, corner.vmid)


def run_check(cell_name):
    netlist, header, folder, corner_name, supply = signoff_environment()
    corner = levels.corner(corner_name)
    library = ROOT / "lib" / f"axtern__{levels.lib_corner(corner)}.lib"
    return check(cell_name, netlist, header, supply, folder / f"arcs_{cell_name}", library)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.characterise")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="a sign-off corner of tech/levels.toml")
    parser.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path, help="result file (JSON)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="seconds; default 25 ps")
    parser.add_argument("--signoff", action="store_true",
                        help="run as sign-off's arcs bench against the committed Liberty of its corner")
    args = parser.parse_args(argv)

    if args.signoff:
        try:
            figures = run_check(args.cell)
        except (CharacteriseError, levels.LevelsError, spice.SpiceError, liberty_reader.LibertyError) as error:
            print(f"axtern.characterise: {args.cell}: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return 0
    if args.corner is None or args.out is None:
        parser.error("--corner and --out are required unless --signoff is given")

    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    try:
        if not 0 < args.max_step <= MAX_STEP:
            raise CharacteriseError(f"maximum step {args.max_step:g} s is not in (0, {MAX_STEP:g}]")
        corner, supply = corner_supply(args.corner)
        if not corner.signoff:
            raise CharacteriseError(f"corner {args.corner} is not a sign-off corner")
        header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
        folder = BUILD / "runs" / f"{args.cell}.{args.corner}"
        result = characterise(args.cell, netlist, header, supply, folder, step=args.max_step)
        result["corner"] = {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                            "temp": corner.temp, "vmid": corner.vmid}
        worst_tables(result)
        pin_capacitance(result)
    except (CharacteriseError, levels.LevelsError, spice.SpiceError) as error:
        print(f"axtern.characterise: {args.cell}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{args.cell} at {args.corner}: {len(result['runs'])} runs, {len(result['leakage'])} states")
    return 0


if __name__ == "__main__":
    sys.exit(main())
