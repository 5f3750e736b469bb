import argparse
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from axtern import spice

ROOT = Path(__file__).resolve().parents[1]
LEVELS_FILE = ROOT / "tech" / "levels.toml"
BENCHES = ROOT / "benches" / "levels"
BUILD = ROOT / "build" / "levels"

TEMPS = (25, 85, 100)
DEVIATION = 0.1                 # share of VDD that a legal level may stray from its target
LIMIT_MV = 20.0
MAX_JOBS = 3
CROSSING_TOLERANCE_V = 0.001    # first and last VDD/2 crossings of one sweep
REPEAT_TOLERANCE_V = 0.0005     # second pass against the first
TIE_WINDOW_MV = 0.5             # pairs this close to the best go to the smaller NTI
VMID_DIGITS = 4                 # VMID in volts to 0.1 mV
INPUTS = ("low", "mid_low", "mid", "mid_high", "high")
INPUT_LABELS = ("0", "VMID - 10%", "VMID", "VMID + 10%", "VDD")

SUPPLIES = ("VGND", "VMID", "VPWR")   # the supply net of each level
WELLS = {"VPB": "VPWR", "VNB": "VGND"}  # wells are tied to the supply whose current they join

PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
SMALL_CELL_MAX_W = 1.0          # NTI fingers up to this width fit a cell of about 7 sites
SMALL_CELL_MAX_L = 2.0          # a longer NTI pull-up gives less than 2.17 uA of drive at ss 25 C
HEADROOM_MV = 2 * LIMIT_MV      # NTI margin that VMID is placed for, see evaluate


class LevelsError(Exception):
    """tech/levels.toml is missing or unreadable, or a sweep gave no usable levels."""


class MarginError(LevelsError):
    """No VMID gives every literal margin at least the limit."""


# CORNERS AND CANDIDATES

@dataclass(frozen=True)
class SweepCorner:
    name: str
    process: str
    vdd: float
    temp: int                   # sign-off temperature, or the kit's matching library
    signoff: bool


SWEEP_CORNERS = (
    SweepCorner("tt", "tt", 1.80, 25, True),
    SweepCorner("ss", "ss", 1.60, 100, True),
    SweepCorner("ff", "ff", 1.95, 100, False),
    SweepCorner("sf", "sf", 1.80, 25, False),
    SweepCorner("fs", "fs", 1.80, 25, False),
)


@dataclass(frozen=True)
class Device:
    model: str
    w: float                    # width of one finger
    l: float
    fingers: int = 1            # parallel devices of width w, the ngspice multiplier m

    def size_text(self):
        text = f"{self.w:g}/{self.l:g}"
        return f"{text} m={self.fingers}" if self.fingers > 1 else text


@dataclass(frozen=True)
class Form:
    literal: str
    deck: str
    roles: tuple
    series: int = 1             # equal pull-down devices in series, role "down"


FORMS = {
    "skewed": Form("nti", "nti.sp", ("up", "down")),
    "ratioed": Form("pti", "pti.sp", ("up", "down"), series=2),
    "diode": Form("pti", "pti_diode.sp",
                  ("up", "down", "diode", "mid_up", "mid_down", "out_up", "out_down")),
}
MODELS = {"up": PFET_HVT, "down": NFET, "diode": NFET, "mid_up": PFET_HVT, "mid_down": NFET,
          "out_up": PFET_HVT, "out_down": NFET}
STACK = {name: form.series for name, form in FORMS.items()}


@dataclass(frozen=True)
class Candidate:
    name: str
    form: str
    devices: tuple              # (role, Device) pairs in the form's order
    reference: bool = False     # swept for comparison, never chosen

    def __post_init__(self):
        if self.form not in FORMS:
            raise LevelsError(f"{self.name}: unknown form {self.form!r}")
        roles = tuple(role for role, _ in self.devices)
        if roles != FORMS[self.form].roles:
            raise LevelsError(f"{self.name}: roles {', '.join(roles)} are not the {self.form} "
                              f"form's {', '.join(FORMS[self.form].roles)}")

    @property
    def literal(self):
        return FORMS[self.form].literal

    @property
    def deck(self):
        return BENCHES / FORMS[self.form].deck

    @property
    def stack(self):
        return FORMS[self.form].series

    def device(self, role):
        return dict(self.devices)[role]

    @property
    def up(self):
        return self.device("up")

    @property
    def down(self):
        return self.device("down")

    def count(self, role):
        """Devices of this role in series in the deck."""
        return self.stack if role == "down" else 1

    @property
    def gate_area(self):
        return sum(self.count(role) * d.fingers * d.w * d.l for role, d in self.devices)

    @property
    def small(self):
        return self.form == "skewed" and all(
            d.w <= SMALL_CELL_MAX_W and d.l <= SMALL_CELL_MAX_L for _, d in self.devices)

    def sizes(self):
        if self.form == "diode":
            d = self.device
            return (f"P {d('up').size_text()} ; N {d('down').size_text()} ; "
                    f"diode {d('diode').size_text()} ; "
                    f"mid P {d('mid_up').size_text()}, N {d('mid_down').size_text()} ; "
                    f"out P {d('out_up').size_text()}, N {d('out_down').size_text()}")
        stack = f"{self.stack} x " if self.stack > 1 else ""
        return f"P {self.up.size_text()} ; N {stack}{self.down.size_text()}"

    def params(self):
        """Return the size parameters that the deck reads from its header."""
        params = {}
        for role, device in self.devices:
            params.update({f"{role}_w": device.w, f"{role}_l": device.l,
                           f"{role}_m": device.fingers})
        return params


def skewed(name, up, down, reference=False):
    return Candidate(name, "skewed", (("up", up), ("down", down)), reference)


def ratioed(name, up, down, reference=False):
    return Candidate(name, "ratioed", (("up", up), ("down", down)), reference)


def diode(name, up, down, diode_nfet, mid, out, reference=False):
    return Candidate(name, "diode", (
        ("up", up), ("down", down), ("diode", diode_nfet), ("mid_up", mid[0]),
        ("mid_down", mid[1]), ("out_up", out[0]), ("out_down", out[1])), reference)


def check_size(device):
    """Return the device, or raise LevelsError for a size the library does not draw."""
    if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) \
            or device.fingers < 1:
        raise LevelsError(f"{device.model} has {device.fingers!r} fingers")
    if not all(math.isfinite(value) for value in (device.w, device.l)):
        raise LevelsError(f"{device.model} W/L {device.w}/{device.l} is not a finite size")
    if device.w < 0.42:
        raise LevelsError(f"{device.model} W = {device.w} um is under 0.42 um")
    for value in (device.w, device.l):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise LevelsError(f"{device.model} size {value} um is not a multiple of 0.01 um")
    if device.l < 0.15:
        raise LevelsError(f"{device.model} L = {device.l} um is under 0.15 um")
    # The hvt pfet model gives non-physical currents at ss in this bin.
    if device.model == PFET_HVT and device.w == 0.42 and 0.5 <= device.l <= 0.51:
        raise LevelsError(f"{device.model} W/L 0.42/{device.l} lies in the bin that is avoided")
    return device


# A 1 um nfet is drawn as two 0.5 um fingers in the row, and the narrow fingers switch lower
# than one wide device, so such candidates are swept as drawn.
CANDIDATES = (
    skewed("nti_a", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.42, 0.35)),
    skewed("nti_b", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.5, 0.35, fingers=2)),
    skewed("nti_c", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.42, 0.15)),
    skewed("nti_d", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.65, 0.35)),
    skewed("nti_e", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.5, 0.18, fingers=2)),
    skewed("nti_f", Device(PFET_HVT, 0.42, 1.5), Device(NFET, 0.5, 0.35, fingers=2)),
    skewed("nti_g", Device(PFET_HVT, 0.42, 2.0), Device(NFET, 0.5, 0.35, fingers=2)),

    # Ratioed PTIs are too long for the row and stay as references.
    ratioed("pti_a", Device(PFET_HVT, 4.0, 0.15), Device(NFET, 0.42, 8.0), reference=True),
    ratioed("pti_b", Device(PFET_HVT, 2.0, 0.15), Device(NFET, 0.42, 8.0), reference=True),
    ratioed("pti_c", Device(PFET_HVT, 4.0, 0.15), Device(NFET, 0.42, 16.0), reference=True),

    # Study S2 sized the diode stack for its slow edge from 2 to 1, which this sweep does not
    # measure, so only axt_pti_1's devices (pti_d) compete and the planning form is a reference.
    diode("pti_d", Device(PFET_HVT, 1.0, 0.15, fingers=4), Device(NFET, 0.5, 0.15),
          Device(NFET, 0.5, 0.15, fingers=3), (Device(PFET_HVT, 0.42, 0.15), Device(NFET, 0.42, 0.15)),
          (Device(PFET_HVT, 1.0, 0.15), Device(NFET, 0.42, 0.15))),
    diode("pti_e", Device(PFET_HVT, 0.42, 0.15), Device(NFET, 0.42, 0.15), Device(NFET, 0.42, 0.15),
          (Device(PFET_HVT, 0.42, 0.15), Device(NFET, 0.42, 0.15)),
          (Device(PFET_HVT, 1.0, 0.15), Device(NFET, 0.42, 0.15)), reference=True),
)


# MARGINS AND VMID

@dataclass(frozen=True)
class Placement:
    vdd: float
    vmid: float
    nti_worst: float
    pti_worst: float
    nti_margin_mv: float
    pti_margin_mv: float
    nti_low_margin_mv: float
    pti_high_margin_mv: float

    @property
    def worst_mv(self):
        return min(self.nti_margin_mv, self.pti_margin_mv,
                   self.nti_low_margin_mv, self.pti_high_margin_mv)


def switching_point(first, last, where):
    """Return the input at which the output crosses VDD/2, from its first and last
    crossings; a second crossing more than 1 mV away makes it ambiguous."""
    if abs(first - last) > CROSSING_TOLERANCE_V:
        raise LevelsError(f"{where} crosses VDD/2 at {first:.4f} and {last:.4f} V")
    return first


def nti_margin_mv(vsw, vmid, vdd):
    """Distance of an NTI switching point under VMID, less 10% of VDD, in mV."""
    return (vmid - vsw - DEVIATION * vdd) * 1000


def pti_margin_mv(vsw, vmid, vdd):
    """Distance of a PTI switching point over VMID, less 10% of VDD, in mV."""
    return (vsw - vmid - DEVIATION * vdd) * 1000


def nti_low_margin_mv(vsw, vdd):
    """Distance of an NTI switching point over a level-0 input 10% of VDD high, in mV."""
    return (vsw - DEVIATION * vdd) * 1000


def pti_high_margin_mv(vsw, vdd):
    """Distance of a PTI switching point under a level-2 input 10% of VDD low, in mV."""
    return ((1 - DEVIATION) * vdd - vsw) * 1000


def _worst(nti_vsw, pti_vsw):
    nti_vsw = list(nti_vsw)
    pti_vsw = list(pti_vsw)
    if not nti_vsw or not pti_vsw:
        raise LevelsError("VMID needs at least one NTI and one PTI switching point")
    return nti_vsw, pti_vsw, max(nti_vsw), min(pti_vsw)


def window_margin_mv(vdd, nti_vsw, pti_vsw):
    """Return the least of the four margins with VMID at the middle of the window, the
    most that both central margins can hold at once, in mV."""
    nti_vsw, pti_vsw, nti_worst, pti_worst = _worst(nti_vsw, pti_vsw)
    return min(((pti_worst - nti_worst) / 2 - DEVIATION * vdd) * 1000,
               nti_low_margin_mv(min(nti_vsw), vdd),
               pti_high_margin_mv(max(pti_vsw), vdd))


def evaluate(vdd, nti_vsw, pti_vsw, limit_mv=LIMIT_MV):
    """Place VMID for the switching points of one corner over the swept temperatures.

    The worst NTI point is the highest and the worst PTI point the lowest.
    VMID sits HEADROOM_MV over the worst NTI point plus 10% of VDD, capped
    at the middle of the window between the two literals' bounds, and never
    under the NTI's own bound (``limit_mv`` over that point plus 10% of
    VDD), rounded to 0.1 mV.  The floor keeps the NTI, the only literal of
    dual-rail cells, at the limit where the window is empty.
    Nothing is judged here; see :func:`place_vmid`.
    """
    nti_vsw, pti_vsw, nti_worst, pti_worst = _worst(nti_vsw, pti_vsw)
    nti_bound = nti_worst + DEVIATION * vdd + limit_mv / 1000
    target = min(nti_worst + DEVIATION * vdd + HEADROOM_MV / 1000, (nti_worst + pti_worst) / 2)
    scale = 10 ** VMID_DIGITS
    floor = math.ceil(round(nti_bound * scale, 6)) / scale
    vmid = max(round(target, VMID_DIGITS), floor)
    return Placement(
        vdd=vdd,
        vmid=vmid,
        nti_worst=nti_worst,
        pti_worst=pti_worst,
        nti_margin_mv=nti_margin_mv(nti_worst, vmid, vdd),
        pti_margin_mv=pti_margin_mv(pti_worst, vmid, vdd),
        nti_low_margin_mv=nti_low_margin_mv(min(nti_vsw), vdd),
        pti_high_margin_mv=pti_high_margin_mv(max(pti_vsw), vdd),
    )


def shortfalls(placement, limit_mv=LIMIT_MV):
    """Return the margins of a placement that are under the limit, as text."""
    # Margins are compared at 1 nV, so a window exactly as wide as the rule passes.
    return [f"{name} {value:.1f} mV" for name, value in (
        ("nti_margin_mv", placement.nti_margin_mv),
        ("pti_margin_mv", placement.pti_margin_mv),
        ("nti_low_margin_mv", placement.nti_low_margin_mv),
        ("pti_high_margin_mv", placement.pti_high_margin_mv)) if round(value, 6) < limit_mv]


def place_vmid(vdd, nti_vsw, pti_vsw, limit_mv=LIMIT_MV):
    """Return :func:`evaluate`'s placement, or raise MarginError when any of
    the four margins is under ``limit_mv``."""
    placement = evaluate(vdd, nti_vsw, pti_vsw, limit_mv)
    short = shortfalls(placement, limit_mv)
    if short:
        raise MarginError(
            f"no VMID holds every margin at {limit_mv:g} mV at VDD = {vdd:g} V "
            f"(NTI worst {placement.nti_worst:.4f} V, PTI worst {placement.pti_worst:.4f} V): "
            + ", ".join(short))
    return placement


# READER

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int
    signoff: bool
    vmid: float
    nti_vsw: dict
    pti_vsw: dict
    nti_margin_mv: float
    pti_margin_mv: float
    nti_low_margin_mv: float
    pti_high_margin_mv: float
    meets_limit: bool


MARGINS = ("nti_margin_mv", "pti_margin_mv", "nti_low_margin_mv", "pti_high_margin_mv")


def load(path=LEVELS_FILE):
    """Return the parsed TOML of a levels file, raising LevelsError if it is absent,
    unreadable, not text or garbled."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LevelsError(f"{path} does not exist; run python -m axtern.levels sweep") from None
    except UnicodeDecodeError:
        raise LevelsError(f"{path} is not a text file") from None
    except OSError as error:
        raise LevelsError(f"{path} cannot be read: {error.strerror}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LevelsError(f"{path} is not valid TOML: {error}") from None


def _take(table, key, kinds, where):
    if key not in table:
        raise LevelsError(f"{where} has no key {key!r}")
    value = table[key]
    if isinstance(value, bool) and bool not in kinds or not isinstance(value, kinds):
        raise LevelsError(f"{where}: {key} = {value!r} has the wrong type")
    return value


def _real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise LevelsError(f"{where} = {value!r} is not a finite number")
    return float(value)


def _finite(table, key, where):
    _take(table, key, (int, float), where)
    return _real(table[key], f"{where}: {key}")


def _row(value, where):
    if not isinstance(value, list) or len(value) != len(INPUTS):
        raise LevelsError(f"{where} = {value!r} is not a list of {len(INPUTS)} numbers, "
                          f"one for each input ({', '.join(INPUT_LABELS)})")
    return [_real(item, where) for item in value]


def _by_temp(table, key, where, convert=_real):
    """Return a table of values keyed by temperature, which must hold every swept temperature."""
    values = _take(table, key, (dict,), where)
    result = {}
    for temp, value in values.items():
        if not re.fullmatch(r"-?[0-9]+", temp):
            raise LevelsError(f"{where}: {key}.{temp} = {value!r} is not a value per temperature")
        result[int(temp)] = convert(value, f"{where}: {key}.{temp}")
    if sorted(result) != sorted(TEMPS):
        found = ", ".join(str(t) for t in sorted(result)) or "no temperature"
        raise LevelsError(f"{where}: {key} holds {found}, not the swept "
                          f"{', '.join(str(t) for t in TEMPS)} C")
    return {t: result[t] for t in TEMPS}


def _device(table, role, form, where):
    value = _take(table, role, (dict,), where)
    where = f"{where} {role}"
    device = Device(
        model=_take(value, "model", (str,), where),
        w=_finite(value, "w", where),
        l=_finite(value, "l", where),
        fingers=_take(value, "fingers", (int,), where),
    )
    if device.fingers < 1:
        raise LevelsError(f"{where}: fingers = {device.fingers} is under 1")
    if device.model != MODELS[role]:
        raise LevelsError(f"{where}: model {device.model!r} is not {MODELS[role]}")
    try:
        check_size(device)
    except LevelsError as error:
        raise LevelsError(f"{where}: {error}") from None
    count = _take(value, "count", (int,), where)
    drawn = FORMS[form].series if role == "down" else 1
    if count != drawn:
        raise LevelsError(f"{where}: count = {count}, but the {form} deck has {drawn} in series")
    return device


def _candidate(table, name_key, literal, where):
    name = _take(table, name_key, (str,), where)
    form = _take(table, "form", (str,), where)
    if form not in FORMS:
        raise LevelsError(f"{where}: unknown form {form!r}; known: {', '.join(FORMS)}")
    if FORMS[form].literal != literal:
        raise LevelsError(f"{where}: the {form} form is an {FORMS[form].literal.upper()}, "
                          f"not an {literal.upper()}")
    roles = FORMS[form].roles
    extra = [key for key, value in table.items()
             if key not in roles and (key in MODELS or isinstance(value, dict) and "model" in value)]
    if extra:
        raise LevelsError(f"{where}: {', '.join(extra)} is not a device of the {form} form "
                          f"({', '.join(roles)})")
    return Candidate(name, form, tuple((role, _device(table, role, form, where))
                                       for role in roles))


def _literals(data, path):
    return {literal: _candidate(_take(data, literal, (dict,), str(path)), "candidate", literal,
                                f"{path} [{literal}]")
            for literal in ("nti", "pti")}


def literals(path=LEVELS_FILE):
    """Return the chosen NTI and PTI of a levels file as Candidates by literal."""
    return _literals(load(path), path)


def _corner(table, name, where):
    process = _take(table, "process", (str,), where)
    if process not in spice.PROCESSES:
        raise LevelsError(f"{where}: process {process!r} is not one of {', '.join(spice.PROCESSES)}")
    vdd = _finite(table, "vdd", where)
    if vdd <= 0:
        raise LevelsError(f"{where}: vdd = {vdd:g} V is not a positive supply")
    vmid = _finite(table, "vmid", where)
    if not 0 < vmid < vdd:
        raise LevelsError(f"{where}: vmid = {vmid:g} V does not lie between 0 and vdd = {vdd:g} V")
    temp = _take(table, "temp", (int,), where)
    if temp not in TEMPS:
        raise LevelsError(f"{where}: temp = {temp} C is not among the swept "
                          f"{', '.join(str(t) for t in TEMPS)} C")

    switching = {}
    for key in ("nti_vsw", "pti_vsw"):
        switching[key] = _by_temp(table, key, where)
        for t, vsw in switching[key].items():
            if not 0 < vsw < vdd:
                raise LevelsError(f"{where}: {key}.{t} = {vsw:g} V does not lie between 0 and vdd")

    margins = {key: _finite(table, key, where) for key in MARGINS}
    meets_limit = _take(table, "meets_limit", (bool,), where)
    short = [f"{key} {value:g}" for key, value in margins.items() if value < LIMIT_MV]
    # Rounding to 0.1 mV can leave a missed margin printed at the limit, so only this sense is refused.
    if meets_limit and short:
        raise LevelsError(f"{where}: meets_limit = true, but {', '.join(short)} mV is under "
                          f"{LIMIT_MV:g} mV")
    return Corner(name=name, process=process, vdd=vdd, temp=temp,
                  signoff=_take(table, "signoff", (bool,), where), vmid=vmid,
                  **switching, **margins, meets_limit=meets_limit)


def _corner_tables(data, path):
    tables = _take(data, "corner", (list,), str(path))
    if not tables:
        raise LevelsError(f"{path} has no corner")
    named = {}
    for index, table in enumerate(tables):
        where = f"{path} corner {index + 1}"
        if not isinstance(table, dict):
            raise LevelsError(f"{where} is not a table")
        name = _take(table, "name", (str,), where)
        if name in named:
            raise LevelsError(f"{path} corner {name!r} appears twice")
        named[name] = table
    return named


def read(path=LEVELS_FILE):
    """Return every corner of a levels file as a dict of Corner by name.

    The chosen literals are checked as well, so that a file with a missing
    or garbled device fails here too.
    """
    data = load(path)
    _literals(data, path)
    return {name: _corner(table, name, f"{path} corner {name!r}")
            for name, table in _corner_tables(data, path).items()}


def corner(name, path=LEVELS_FILE):
    """Return one Corner of a levels file, raising LevelsError for an unknown name."""
    corners = read(path)
    if name not in corners:
        raise LevelsError(f"unknown corner {name!r} in {path}; known: {', '.join(corners)}")
    return corners[name]


# SWEEP

def _simulate(job):
    candidate, sweep_corner, temp, vmid, folder = job
    params = {"vdd": sweep_corner.vdd, "vmid": vmid, **candidate.params()}
    header = spice.header(sweep_corner.process, temp, params)
    expect = ["vsw", "vsw_last", "idrive_up", "idrive_down"] \
        + [f"vout_{i}" for i in INPUTS] + [f"idd_{i}" for i in INPUTS]
    figures = spice.run(candidate.deck, folder, header, expect=expect)

    switching_point(figures["vsw"], figures["vsw_last"],
                    f"{candidate.name} at {sweep_corner.name} {temp} C")
    print(f"{candidate.name} {sweep_corner.name} {temp} C: vsw = {figures['vsw']:.4f} V",
          file=sys.stderr)
    return figures


def _run_all(jobs, workers):
    # Queued runs are cancelled after the first failure rather than left to finish.
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        return list(pool.map(_simulate, jobs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def _pair_placements(nti, pti, switching):
    return {k.name: evaluate(k.vdd,
                             [switching[nti.name, k.name, t] for t in TEMPS],
                             [switching[pti.name, k.name, t] for t in TEMPS])
            for k in SWEEP_CORNERS}


def _pair_score(nti, pti, switching):
    return min(window_margin_mv(k.vdd,
                                [switching[nti.name, k.name, t] for t in TEMPS],
                                [switching[pti.name, k.name, t] for t in TEMPS])
               for k in SWEEP_CORNERS if k.signoff)


def choose(candidates, switching):
    """Pick the NTI and PTI pair with the widest margin window over the sign-off corners.

    A pair scores the least over sign-off corners of :func:`window_margin_mv`,
    which does not depend on where VMID is then placed.  Only NTI candidates
    that fit a small cell compete, and no reference candidate does.  Among
    the pairs within TIE_WINDOW_MV of the best, the smaller NTI gate area
    wins, and between equal areas the larger score.  The best pair may still
    miss the limit.  Returns the NTI, the PTI, their placements by corner
    (every swept corner), and the score of every pair.
    """
    scores = {}
    eligible = []
    for nti in (c for c in candidates if c.literal == "nti"):
        for pti in (c for c in candidates if c.literal == "pti"):
            score = _pair_score(nti, pti, switching)
            scores[nti.name, pti.name] = score
            if nti.small and not nti.reference and not pti.reference:
                eligible.append((score, nti, pti))
    if not eligible:
        raise LevelsError("no pair of an NTI that fits a small cell and a PTI that is not a "
                          "reference")

    best = max(score for score, *_ in eligible)
    close = [entry for entry in eligible if entry[0] >= best - TIE_WINDOW_MV]
    score, nti, pti = min(close, key=lambda e: (e[1].gate_area, -e[0]))
    return nti, pti, _pair_placements(nti, pti, switching), scores


def misses(placements):
    """Return the short margins of the sign-off corners and of the recorded corners, as two
    lists of text."""
    found = [(k, shortfalls(placements[k.name])) for k in SWEEP_CORNERS]
    return ([f"{k.name}: {', '.join(short)}" for k, short in found if short and k.signoff],
            [f"{k.name}: {', '.join(short)}" for k, short in found if short and not k.signoff])


def sweep(out=LEVELS_FILE, workers=MAX_JOBS):
    """Run both passes of the sweep and write the levels file.

    The file is written even when a corner misses the margin limit, with
    ``meets_limit = false`` in that corner.  A miss at a sign-off corner
    raises MarginError after writing.  Returns the elapsed seconds and the
    misses of the recorded corners as text.
    """
    if not 1 <= workers <= MAX_JOBS:
        raise LevelsError(f"at most {MAX_JOBS} ngspice processes may run at once")
    start = time.monotonic()
    for candidate in CANDIDATES:
        for _, device in candidate.devices:
            check_size(device)

    # First pass: every candidate, input points at VDD/2
    jobs = [(c, k, t, round(k.vdd / 2, VMID_DIGITS), BUILD / "candidates" / c.name / f"{k.name}_{t}")
            for c in CANDIDATES for k in SWEEP_CORNERS for t in TEMPS]
    results = _run_all(jobs, workers)
    first = {(c.name, k.name, t): figures for (c, k, t, _, _), figures in zip(jobs, results)}
    switching = {key: figures["vsw"] for key, figures in first.items()}

    nti, pti, placements, scores = choose(CANDIDATES, switching)

    # Second pass: the chosen pair at the placed VMID
    jobs = [(c, k, t, placements[k.name].vmid, BUILD / "chosen" / c.literal / f"{k.name}_{t}")
            for c in (nti, pti) for k in SWEEP_CORNERS for t in TEMPS]
    results = _run_all(jobs, workers)
    final = {}
    for (c, k, t, _, _), figures in zip(jobs, results):
        if abs(figures["vsw"] - switching[c.name, k.name, t]) > REPEAT_TOLERANCE_V:
            raise LevelsError(f"{c.name} at {k.name} {t} C switched at {figures['vsw']:.4f} V in the "
                              f"second pass and {switching[c.name, k.name, t]:.4f} V in the first")
        final[c.literal, k.name, t] = figures

    _write_whole(out, _render(nti, pti, placements, scores, first, final), check=read)
    elapsed = time.monotonic() - start

    signoff_misses, recorded_misses = misses(placements)
    if signoff_misses:
        text = (f"wrote {out} after {elapsed:.0f} s, but no VMID holds every margin at "
                f"{LIMIT_MV:g} mV with {nti.name} and {pti.name} at sign-off corner "
                + "; ".join(signoff_misses))
        if recorded_misses:
            text += "; recorded corner " + "; ".join(recorded_misses)
        raise MarginError(text)
    return elapsed, recorded_misses


# WRITER

SWEEP_SOURCES = ("axtern/levels.py, benches/levels/nti.sp, benches/levels/pti.sp and "
                 "benches/levels/pti_diode.sp")


def marker(command, sources):
    """Return the first line of a generated file, without its comment syntax."""
    return f"Generated by `{command}` from {sources}; do not edit."


def _shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def _write_whole(out, text, check=None):
    """Write ``text`` to ``out`` once it is whole and ``check``, given the temporary
    path, has passed.  On any failure ``out`` is left as it was."""
    out = Path(out)
    if out.is_dir():
        raise LevelsError(f"{out} is a directory")
    temporary = out.parent / f".{out.name}.{os.getpid()}.part"
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(temporary, "x", encoding="utf-8") as handle:
            handle.write(text)
        if check is not None:
            check(temporary)
        os.replace(temporary, out)
    except OSError as error:
        raise LevelsError(f"cannot write {out}: {error.strerror or error}") from None
    finally:
        if temporary.is_file():
            temporary.unlink()


def _number(value, digits):
    return repr(round(float(value), digits))


def _significant(value, digits=4):
    return repr(float(f"{value:.{digits}g}"))


def _by_temp_text(values, render):
    return "{" + ", ".join(f"{t} = {render(values[t])}" for t in TEMPS) + "}"


def _device_text(device, count=1):
    return (f'{{model = "{device.model}", w = {device.w!r}, l = {device.l!r}, '
            f'count = {count}, fingers = {device.fingers}}}')


def _devices_text(candidate):
    return [f"{role} = {_device_text(device, candidate.count(role))}"
            for role, device in candidate.devices]


def _render(nti, pti, placements, scores, first, final):
    lines = [
        f"# {marker('python -m axtern.levels sweep', SWEEP_SOURCES)}",
        "",
        "[sweep]",
        f'models = "$PDK_ROOT/{spice.MODEL_LIBRARY}"',
        f"temps = [{', '.join(str(t) for t in TEMPS)}]",
        f"deviation = {DEVIATION!r}",
        f"limit_mv = {LIMIT_MV!r}",
        "inputs = [" + ", ".join(f'"{label}"' for label in INPUT_LABELS) + "]",
        "",
    ]
    for literal, chosen in (("nti", nti), ("pti", pti)):
        lines += [f"[{literal}]", f'candidate = "{chosen.name}"', f'form = "{chosen.form}"']
        lines += _devices_text(chosen)
        lines.append("")

    for k in SWEEP_CORNERS:
        placement = placements[k.name]
        lines += [
            "[[corner]]",
            f'name = "{k.name}"',
            f'process = "{k.process}"',
            f"vdd = {k.vdd!r}",
            f"temp = {k.temp}",
            f"signoff = {'true' if k.signoff else 'false'}",
            f"vmid = {_number(placement.vmid, VMID_DIGITS)}",
            f"meets_limit = {'false' if shortfalls(placement) else 'true'}",
        ]
        for literal, chosen in (("nti", nti), ("pti", pti)):
            values = {t: first[chosen.name, k.name, t]["vsw"] for t in TEMPS}
            lines.append(f"{literal}_vsw = {_by_temp_text(values, lambda v: _number(v, 4))}")
        lines += [
            f"nti_margin_mv = {_number(placement.nti_margin_mv, 1)}",
            f"pti_margin_mv = {_number(placement.pti_margin_mv, 1)}",
            f"nti_low_margin_mv = {_number(placement.nti_low_margin_mv, 1)}",
            f"pti_high_margin_mv = {_number(placement.pti_high_margin_mv, 1)}",
        ]
        for literal in ("nti", "pti"):
            figures = {t: final[literal, k.name, t] for t in TEMPS}
            vout = {t: [figures[t][f"vout_{i}"] for i in INPUTS] for t in TEMPS}
            idd = {t: [figures[t][f"idd_{i}"] * 1e9 for i in INPUTS] for t in TEMPS}
            lines.append(f"{literal}_vout = " + _by_temp_text(
                vout, lambda row: "[" + ", ".join(_number(v, 4) for v in row) + "]"))
            lines.append(f"{literal}_idd_na = " + _by_temp_text(
                idd, lambda row: "[" + ", ".join(_significant(v) for v in row) + "]"))
        lines.append("")

    for c in CANDIDATES:
        lines += [
            "[[candidate]]",
            f'name = "{c.name}"',
            f'literal = "{c.literal}"',
            f'form = "{c.form}"',
            *_devices_text(c),
            f"small = {'true' if c.small else 'false'}",
            f"reference = {'true' if c.reference else 'false'}",
        ]
        for figure, scale, render in (("vsw", 1, lambda v: _number(v, 4)),
                                      ("idd_mid", 1e9, _significant),
                                      ("idrive_up", 1e6, _significant),
                                      ("idrive_down", 1e6, _significant)):
            key = {"vsw": "vsw", "idd_mid": "idd_half_na", "idrive_up": "idrive_up_ua",
                   "idrive_down": "idrive_down_ua"}[figure]
            for k in SWEEP_CORNERS:
                values = {t: first[c.name, k.name, t][figure] * scale for t in TEMPS}
                lines.append(f"{key}_{k.name} = {_by_temp_text(values, render)}")
        partner = pti if c.literal == "nti" else nti
        pair = (c.name, partner.name) if c.literal == "nti" else (partner.name, c.name)
        lines.append(f'paired_with = "{partner.name}"')
        lines.append(f"window_margin_mv = {_number(scores[pair], 1)}")
        lines.append("")
    return "\n".join(lines)


def lib_corner(corner):
    """Return the kit-style name of a corner's library, such as tt_025C_1v80."""
    return f"{corner.process}_{corner.temp:03d}C_{corner.vdd:.2f}".replace(".", "v")


def _lib_path(pattern, corner):
    if "{lib_corner}" not in pattern:
        raise LevelsError(f"--lib {pattern} has no {{lib_corner}}, so every corner would "
                          "read the same Liberty")
    try:
        return pattern.format(lib_corner=lib_corner(corner))
    except (KeyError, IndexError, ValueError):
        raise LevelsError(f"--lib {pattern} may hold only the field {{lib_corner}}") from None


def write_corners(out, levels=LEVELS_FILE, names=None, lib=None):
    """Write sign-off corners of a levels file as [[corner]] tables.

    ``names`` selects corners (default: every sign-off corner).  An unknown
    name, a name given twice or one that is not a sign-off corner raises
    LevelsError.  ``lib`` is a Liberty path pattern with ``{lib_corner}``,
    which gives each corner ``lib = [...]``.  A corner that misses the
    margin limit is still written, with a comment above it, and its name
    is returned so that the caller can warn.  Nothing is written on error.
    """
    if names is None:
        corners = [c for c in read(levels).values() if c.signoff]
    else:
        names = list(names)
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise LevelsError(f"corner {', '.join(twice)} is named more than once")
        known = read(levels)
        for name in names:
            if name not in known:
                raise LevelsError(f"unknown corner {name!r} in {levels}; known: {', '.join(known)}")
        corners = [known[name] for name in names]
    for c in corners:
        if not c.signoff:
            raise LevelsError(f"corner {c.name!r} is recorded only and is not a sign-off corner")
    if not corners:
        raise LevelsError(f"no sign-off corner selected from {levels}")

    command = "python -m axtern.levels corners"
    if names is not None:
        command += f' --corners "{" ".join(names)}"'
    if Path(levels).resolve() != LEVELS_FILE:
        command += f" --levels {_shown(levels)}"
    if lib is not None:
        command += f" --lib {lib}"
    command += f" --out {out}"
    lines = [f"# {marker(command, _shown(levels))}", ""]
    short = []
    for c in corners:
        if not c.meets_limit:
            short.append(c.name)
            lines.append(f"# {c.name}: no VMID holds every literal margin at {LIMIT_MV:g} mV over "
                         f"{', '.join(str(t) for t in sorted(c.nti_vsw))} C "
                         f"(nti_margin_mv {c.nti_margin_mv:.1f}, pti_margin_mv {c.pti_margin_mv:.1f})")
        lines += [
            "[[corner]]",
            f'name = "{c.name}"',
            f'process = "{c.process}"',
            f"vdd = {c.vdd!r}",
            f"temp = {c.temp}",
            f"params = {{vmid = {_number(c.vmid, VMID_DIGITS)}}}",
        ]
        if lib is not None:
            lines.append(f"lib = [{json.dumps(_lib_path(lib, c))}]")
        lines.append("")
    _write_whole(out, "\n".join(lines))
    return short


# REPORT

def _format_current(na):
    if na >= 100:
        return f"{na:.0f}"
    if na >= 0.01:
        return f"{na:.3g}"
    return f"{na:.1e}"


def table(levels=LEVELS_FILE):
    """Return the Markdown tables of a levels file, headed by the generated-file marker."""
    data = load(levels)
    corners = read(levels)
    raw_corners = _corner_tables(data, levels)
    command = "python -m axtern.levels table"
    if Path(levels).resolve() != LEVELS_FILE:
        command += f" --levels {_shown(levels)}"
    out = [f"<!-- {marker(command, _shown(levels))} -->", ""]
    for name, c in corners.items():
        where = f"{levels} corner {name!r}"
        raw = raw_corners[name]
        out += [f"### {name}: {c.process}, {c.vdd:.2f} V, VMID = {c.vmid:.4f} V", ""]
        out += ["| literal | figure | " + " | ".join(f"{t} C" for t in TEMPS) + " |",
                "|---|---|" + "---|" * len(TEMPS)]
        for literal in ("nti", "pti"):
            vsw = getattr(c, f"{literal}_vsw")
            vout = _by_temp(raw, f"{literal}_vout", where, _row)
            idd = _by_temp(raw, f"{literal}_idd_na", where, _row)
            out.append(f"| {literal.upper()} | Vsw (V) | "
                       + " | ".join(f"{vsw[t]:.4f}" for t in TEMPS) + " |")
            for index, label in enumerate(INPUT_LABELS):
                out.append(f"| {literal.upper()} | output at {label} (V) | " + " | ".join(
                    f"{vout[t][index]:.3f}" for t in TEMPS) + " |")
            for index, label in enumerate(INPUT_LABELS):
                out.append(f"| {literal.upper()} | I(VPWR) at {label} (nA) | " + " | ".join(
                    _format_current(idd[t][index]) for t in TEMPS) + " |")
        verdict = "meets" if c.meets_limit else "misses"
        out += ["", f"| margin (mV) | {name} |", "|---|---|",
                f"| nti_margin_mv | {c.nti_margin_mv:.1f} |",
                f"| pti_margin_mv | {c.pti_margin_mv:.1f} |",
                f"| nti_low_margin_mv | {c.nti_low_margin_mv:.1f} |",
                f"| pti_high_margin_mv | {c.pti_high_margin_mv:.1f} |",
                f"| {LIMIT_MV:g} mV limit | {verdict} |", ""]

    out += ["### Candidates", "",
            "| candidate | sizes (W/L um) | " + " | ".join(
                f"Vsw {name} (V)" for name in corners)
            + " | window margin (mV) | I(VPWR) at VDD/2, tt 25 C (nA) "
            "| pull-up drive, ss 25 C (uA) | pull-down drive, ss 25 C (uA) |",
            "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    candidates = _take(data, "candidate", (list,), str(levels))
    if not candidates:
        raise LevelsError(f"{levels} has no candidate")
    for index, raw in enumerate(candidates):
        where = f"{levels} candidate {index + 1}"
        if not isinstance(raw, dict):
            raise LevelsError(f"{where} is not a table")
        literal = _take(raw, "literal", (str,), where)
        candidate = _candidate(raw, "name", literal, where)
        spans = []
        for name in corners:
            values = _by_temp(raw, f"vsw_{name}", where).values()
            spans.append(f"{min(values):.3f} to {max(values):.3f}")
        out.append(f"| {candidate.name} | {candidate.sizes()} | " + " | ".join(spans)
                   + f" | {_finite(raw, 'window_margin_mv', where):.1f}"
                   + f" | {_format_current(_by_temp(raw, 'idd_half_na_tt', where)[25])}"
                   + f" | {_by_temp(raw, 'idrive_up_ua_ss', where)[25]:.3g}"
                   + f" | {_by_temp(raw, 'idrive_down_ua_ss', where)[25]:.3g} |")
    return "\n".join(out) + "\n"


# COMMAND LINE

def _corner_names(text):
    names = text.replace(",", " ").split()
    if not names:
        raise LevelsError(f"--corners {text!r} names no corner")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.levels")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="run the literal sweeps and write tech/levels.toml")
    run.add_argument("--jobs", type=int, default=MAX_JOBS)
    out = commands.add_parser("corners", help="write the sign-off corners")
    out.add_argument("--out", required=True)
    out.add_argument("--corners", help="corner names, separated by spaces or commas")
    out.add_argument("--levels", default=str(LEVELS_FILE))
    out.add_argument("--lib", help="Liberty path of each corner, with {lib_corner} "
                                   "(for example lib/axtern__{lib_corner}.lib)")
    report = commands.add_parser("table", help="print the Markdown tables of tech/levels.toml")
    report.add_argument("--levels", default=str(LEVELS_FILE))
    names = commands.add_parser("libraries", help="print the kit-style Liberty name of each corner")
    names.add_argument("--corners", required=True, help="corner names, separated by spaces or commas")
    names.add_argument("--levels", default=str(LEVELS_FILE))
    args = parser.parse_args(argv)

    try:
        if args.command == "sweep":
            elapsed, recorded_misses = sweep(LEVELS_FILE, workers=args.jobs)
            print(f"wrote {_shown(LEVELS_FILE)} in {elapsed:.0f} s; every sign-off corner "
                  f"meets the {LIMIT_MV:g} mV margins")
            for text in recorded_misses:
                print(f"miss at recorded corner {text} (recorded only, so the sweep still "
                      "passes)", file=sys.stderr)
        elif args.command == "corners":
            names = _corner_names(args.corners) if args.corners is not None else None
            short = write_corners(args.out, args.levels, names, args.lib)
            print(f"wrote {args.out}")
            for name in short:
                print(f"warning: corner {name} misses the {LIMIT_MV:g} mV literal margin; "
                      f"see {_shown(args.levels)}", file=sys.stderr)
        elif args.command == "libraries":
            print("\n".join(lib_corner(corner(name, args.levels)) for name in _corner_names(args.corners)))
        else:
            sys.stdout.write(table(args.levels))
    except (LevelsError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
