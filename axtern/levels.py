import argparse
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
INPUTS = ("low", "mid_low", "mid", "mid_high", "high")
INPUT_LABELS = ("0", "VMID - 10%", "VMID", "VMID + 10%", "VDD")

PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
STACK = {"nti": 1, "pti": 2}    # series pull-down devices drawn in each deck
SMALL_CELL_MAX_W = 1.0          # NTI fingers up to this width fit a cell of about 7 sites
SMALL_CELL_MAX_L = 2.0          # at 2 um the NTI pull-up is as strong as the PTI pull-down at ss 25 C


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
class Candidate:
    name: str
    literal: str
    up: Device
    down: Device
    reference: bool = False     # swept for comparison, never chosen

    @property
    def deck(self):
        return BENCHES / f"{self.literal}.sp"

    @property
    def stack(self):
        return STACK[self.literal]

    @property
    def gate_area(self):
        up, down = self.up, self.down
        return up.fingers * up.w * up.l + self.stack * down.fingers * down.w * down.l

    @property
    def small(self):
        devices = (self.up, self.down)
        return self.stack == 1 and all(d.w <= SMALL_CELL_MAX_W and d.l <= SMALL_CELL_MAX_L
                                       for d in devices)

    def sizes(self):
        stack = f"{self.stack} x " if self.stack > 1 else ""
        return f"P {self.up.size_text()} ; N {stack}{self.down.size_text()}"

    def params(self):
        """Return the size parameters that the deck reads from its header."""
        return {
            "up_w": self.up.w,
            "up_l": self.up.l,
            "up_m": self.up.fingers,
            "down_w": self.down.w,
            "down_l": self.down.l,
            "down_m": self.down.fingers,
        }


def check_size(device):
    """Raise LevelsError for a device size the library does not draw."""
    if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) \
            or device.fingers < 1:
        raise LevelsError(f"{device.model} has {device.fingers!r} fingers")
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


# A 1 um nfet is drawn as two 0.5 um fingers in the row, and the narrow fingers switch lower
# than one wide device, so such candidates are swept as drawn.
CANDIDATES = (
    Candidate("nti_a", "nti", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.42, 0.35)),
    Candidate("nti_b", "nti", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.5, 0.35, fingers=2)),
    Candidate("nti_c", "nti", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.42, 0.15)),
    Candidate("nti_d", "nti", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.65, 0.35)),
    Candidate("nti_e", "nti", Device(PFET_HVT, 0.42, 1.0), Device(NFET, 0.5, 0.18, fingers=2)),
    Candidate("nti_f", "nti", Device(PFET_HVT, 0.42, 1.5), Device(NFET, 0.5, 0.35, fingers=2)),
    Candidate("nti_g", "nti", Device(PFET_HVT, 0.42, 2.0), Device(NFET, 0.5, 0.35, fingers=2)),
    Candidate("pti_a", "pti", Device(PFET_HVT, 4.0, 0.15), Device(NFET, 0.42, 8.0)),
    Candidate("pti_b", "pti", Device(PFET_HVT, 2.0, 0.15), Device(NFET, 0.42, 8.0)),
    Candidate("pti_c", "pti", Device(PFET_HVT, 4.0, 0.15), Device(NFET, 0.42, 16.0), reference=True),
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
    if abs(first - last) > 0.001:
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


def evaluate(vdd, nti_vsw, pti_vsw):
    """Place VMID between the worst NTI and PTI switching points of one corner.

    ``nti_vsw`` and ``pti_vsw`` hold the switching points over the swept
    temperatures.  The worst NTI point is the highest and the worst PTI
    point the lowest, and VMID is their midpoint rounded to 0.1 mV.  The
    low margin (NTI from level 0) and the high margin (PTI from level 2)
    do not depend on VMID.  Nothing is judged here; see :func:`place_vmid`.
    """
    nti_vsw = list(nti_vsw)
    pti_vsw = list(pti_vsw)
    if not nti_vsw or not pti_vsw:
        raise LevelsError("VMID needs at least one NTI and one PTI switching point")

    nti_worst = max(nti_vsw)
    pti_worst = min(pti_vsw)
    vmid = round((nti_worst + pti_worst) / 2, 4)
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
    return [f"{name} {value:.1f} mV" for name, value in (
        ("nti_margin_mv", placement.nti_margin_mv),
        ("pti_margin_mv", placement.pti_margin_mv),
        ("nti_low_margin_mv", placement.nti_low_margin_mv),
        ("pti_high_margin_mv", placement.pti_high_margin_mv)) if value < limit_mv]


def place_vmid(vdd, nti_vsw, pti_vsw, limit_mv=LIMIT_MV):
    """Return :func:`evaluate`'s placement, or raise MarginError when any of
    the four margins is under ``limit_mv``."""
    placement = evaluate(vdd, nti_vsw, pti_vsw)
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


def load(path=LEVELS_FILE):
    """Return the parsed TOML of a levels file, raising LevelsError if absent or garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LevelsError(f"{path} does not exist; run python -m axtern.levels sweep") from None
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


def _by_temp(table, key, where):
    values = _take(table, key, (dict,), where)
    result = {}
    for temp, value in values.items():
        if not temp.lstrip("-").isdigit() or isinstance(value, bool) \
                or not isinstance(value, (int, float)):
            raise LevelsError(f"{where}: {key}.{temp} = {value!r} is not a voltage per temperature")
        result[int(temp)] = float(value)
    if not result:
        raise LevelsError(f"{where}: {key} is empty")
    return result


def _device(table, key, literal, where):
    value = _take(table, key, (dict,), where)
    where = f"{where} {key}"
    number = (int, float)
    device = Device(
        model=_take(value, "model", (str,), where),
        w=float(_take(value, "w", number, where)),
        l=float(_take(value, "l", number, where)),
        fingers=_take(value, "fingers", (int,), where),
    )
    if device.fingers < 1:
        raise LevelsError(f"{where}: fingers = {device.fingers} is under 1")
    count = _take(value, "count", (int,), where)
    drawn = STACK[literal] if key == "down" else 1
    if count != drawn:
        raise LevelsError(f"{where}: count = {count}, but the {literal} deck has {drawn} in series")
    return device


def _candidate(table, name_key, literal, where):
    name = _take(table, name_key, (str,), where)
    if literal not in STACK:
        raise LevelsError(f"{where}: unknown literal {literal!r}")
    return Candidate(name, literal, _device(table, "up", literal, where),
                     _device(table, "down", literal, where))


def _literals(data, path):
    return {literal: _candidate(_take(data, literal, (dict,), str(path)), "candidate", literal,
                                f"{path} [{literal}]")
            for literal in STACK}


def literals(path=LEVELS_FILE):
    """Return the chosen NTI and PTI of a levels file as Candidates by literal."""
    return _literals(load(path), path)


def read(path=LEVELS_FILE):
    """Return every corner of a levels file as a dict of Corner by name.

    The chosen literals are checked as well, so that a file with a missing
    or garbled device fails here too.
    """
    data = load(path)
    _literals(data, path)
    tables = _take(data, "corner", (list,), str(path))
    corners = {}
    for index, table in enumerate(tables):
        where = f"{path} corner {index + 1}"
        if not isinstance(table, dict):
            raise LevelsError(f"{where} is not a table")
        name = _take(table, "name", (str,), where)
        where = f"{path} corner {name!r}"
        if name in corners:
            raise LevelsError(f"{where} appears twice")
        number = (int, float)
        corners[name] = Corner(
            name=name,
            process=_take(table, "process", (str,), where),
            vdd=float(_take(table, "vdd", number, where)),
            temp=_take(table, "temp", (int,), where),
            signoff=_take(table, "signoff", (bool,), where),
            vmid=float(_take(table, "vmid", number, where)),
            nti_vsw=_by_temp(table, "nti_vsw", where),
            pti_vsw=_by_temp(table, "pti_vsw", where),
            nti_margin_mv=float(_take(table, "nti_margin_mv", number, where)),
            pti_margin_mv=float(_take(table, "pti_margin_mv", number, where)),
            nti_low_margin_mv=float(_take(table, "nti_low_margin_mv", number, where)),
            pti_high_margin_mv=float(_take(table, "pti_high_margin_mv", number, where)),
            meets_limit=_take(table, "meets_limit", (bool,), where),
        )
    return corners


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


def choose(candidates, switching):
    """Pick the NTI and PTI pair whose worst margin over corners is largest.

    Only NTI candidates that fit a small cell compete, and no reference
    candidate does.  Among the pairs within 0.5 mV of the best, the smaller
    NTI gate area wins.  The best pair may still miss the limit.  Returns
    the NTI, the PTI, their placements by corner, and the worst margin of
    every pair.
    """
    scores = {}
    eligible = []
    for nti in (c for c in candidates if c.literal == "nti"):
        for pti in (c for c in candidates if c.literal == "pti"):
            placements = _pair_placements(nti, pti, switching)
            score = min(p.worst_mv for p in placements.values())
            scores[nti.name, pti.name] = score
            if nti.small and not nti.reference and not pti.reference:
                eligible.append((score, nti, pti, placements))
    if not eligible:
        raise LevelsError("no NTI candidate fits a small cell")

    best = max(score for score, *_ in eligible)
    close = [entry for entry in eligible if entry[0] >= best - 0.5]
    score, nti, pti, placements = min(close, key=lambda e: (e[1].gate_area, -e[0]))
    return nti, pti, placements, scores


def sweep(out=LEVELS_FILE, workers=MAX_JOBS):
    """Run both passes of the sweep and write the levels file.

    The file is written even when a corner misses the margin limit, with
    ``meets_limit = false`` in that corner, and MarginError is raised after
    writing.  Returns the elapsed seconds.
    """
    if not 1 <= workers <= MAX_JOBS:
        raise LevelsError(f"at most {MAX_JOBS} ngspice processes may run at once")
    start = time.monotonic()
    for candidate in CANDIDATES:
        check_size(candidate.up)
        check_size(candidate.down)

    # First pass: every candidate, input points at VDD/2
    jobs = [(c, k, t, round(k.vdd / 2, 4), BUILD / "candidates" / c.name / f"{k.name}_{t}")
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
        if abs(figures["vsw"] - switching[c.name, k.name, t]) > 0.0005:
            raise LevelsError(f"{c.name} at {k.name} {t} C switched at {figures['vsw']} V in the "
                              f"second pass and {switching[c.name, k.name, t]} V in the first")
        final[c.literal, k.name, t] = figures

    text = _render(nti, pti, placements, scores, first, final)
    tomllib.loads(text)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    read(out)
    elapsed = time.monotonic() - start

    failed = [f"{name}: {', '.join(shortfalls(p))}" for name, p in placements.items()
              if shortfalls(p)]
    if failed:
        raise MarginError(f"wrote {out} after {elapsed:.0f} s, but no VMID holds every margin at "
                          f"{LIMIT_MV:g} mV with {nti.name} and {pti.name} at "
                          + "; ".join(failed))
    return elapsed


# WRITER

def _number(value, digits):
    return repr(round(float(value), digits))


def _significant(value, digits=4):
    return repr(float(f"{value:.{digits}g}"))


def _by_temp_text(values, render):
    return "{" + ", ".join(f"{t} = {render(values[t])}" for t in TEMPS) + "}"


def _device_text(device, count=1):
    return (f'{{model = "{device.model}", w = {device.w!r}, l = {device.l!r}, '
            f'count = {count}, fingers = {device.fingers}}}')


def _render(nti, pti, placements, scores, first, final):
    lines = [
        "# Generated by `python -m axtern.levels sweep`. Never edit by hand; rerun the command.",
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
        lines += [
            f"[{literal}]",
            f'candidate = "{chosen.name}"',
            f"up = {_device_text(chosen.up)}",
            f"down = {_device_text(chosen.down, chosen.stack)}",
            "",
        ]

    for k in SWEEP_CORNERS:
        placement = placements[k.name]
        lines += [
            "[[corner]]",
            f'name = "{k.name}"',
            f'process = "{k.process}"',
            f"vdd = {k.vdd!r}",
            f"temp = {k.temp}",
            f"signoff = {'true' if k.signoff else 'false'}",
            f"vmid = {_number(placement.vmid, 4)}",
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
            f"up = {_device_text(c.up)}",
            f"down = {_device_text(c.down, c.stack)}",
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
        lines.append(f"worst_margin_mv = {_number(scores[pair], 1)}")
        lines.append("")
    return "\n".join(lines)


def write_corners(out, levels=LEVELS_FILE, names=None, command=None):
    """Write sign-off corners of a levels file as [[corner]] tables.

    ``names`` selects corners (default: every sign-off corner).  An unknown
    name or one that is not a sign-off corner raises LevelsError.  A corner
    that misses the margin limit is still written, with a comment above
    it, and its name is returned so that the caller can warn.
    """
    if names is None:
        corners = [c for c in read(levels).values() if c.signoff]
    else:
        corners = [corner(name, levels) for name in names]
    for c in corners:
        if not c.signoff:
            raise LevelsError(f"corner {c.name!r} is recorded only and is not a sign-off corner")
    if not corners:
        raise LevelsError(f"no sign-off corner selected from {levels}")
    command = command or f"python -m axtern.levels corners --out {out}"
    lines = [f"# Generated by `{command}` from tech/levels.toml. Never edit by hand.", ""]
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
            f"params = {{vmid = {_number(c.vmid, 4)}}}",
            "",
        ]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return short


# REPORT

def _format_current(na):
    if na >= 100:
        return f"{na:.0f}"
    if na >= 0.01:
        return f"{na:.3g}"
    return f"{na:.1e}"


def table(levels=LEVELS_FILE):
    """Return the Markdown tables of a levels file."""
    data = load(levels)
    corners = read(levels)
    out = []
    for name, c in corners.items():
        raw = next(t for t in data["corner"] if t["name"] == name)
        out += [f"### {name}: {c.process}, {c.vdd:.2f} V, VMID = {c.vmid:.4f} V", ""]
        out += ["| literal | figure | " + " | ".join(f"{t} C" for t in TEMPS) + " |",
                "|---|---|" + "---|" * len(TEMPS)]
        for literal in ("nti", "pti"):
            vsw = getattr(c, f"{literal}_vsw")
            out.append(f"| {literal.upper()} | Vsw (V) | "
                       + " | ".join(f"{vsw[t]:.4f}" for t in TEMPS) + " |")
            for index, label in enumerate(INPUT_LABELS):
                out.append(f"| {literal.upper()} | output at {label} (V) | " + " | ".join(
                    f"{raw[f'{literal}_vout'][str(t)][index]:.3f}" for t in TEMPS) + " |")
            for index, label in enumerate(INPUT_LABELS):
                out.append(f"| {literal.upper()} | I(VPWR) at {label} (nA) | " + " | ".join(
                    _format_current(raw[f'{literal}_idd_na'][str(t)][index]) for t in TEMPS) + " |")
        verdict = "meets" if c.meets_limit else "misses"
        out += ["", f"| margin (mV) | {name} |", "|---|---|",
                f"| nti_margin_mv | {c.nti_margin_mv:.1f} |",
                f"| pti_margin_mv | {c.pti_margin_mv:.1f} |",
                f"| nti_low_margin_mv | {c.nti_low_margin_mv:.1f} |",
                f"| pti_high_margin_mv | {c.pti_high_margin_mv:.1f} |",
                f"| {LIMIT_MV:g} mV limit | {verdict} |", ""]

    out += ["### Candidates", "",
            "| candidate | sizes (W/L um) | " + " | ".join(
                f"Vsw {k.name} (V)" for k in SWEEP_CORNERS)
            + " | worst margin (mV) | I(VPWR) at VDD/2, tt 25 C (nA) "
            "| pull-up drive, ss 25 C (uA) | pull-down drive, ss 25 C (uA) |",
            "|---|---|" + "---|" * len(SWEEP_CORNERS) + "---|---|---|---|"]
    for index, raw in enumerate(_take(data, "candidate", (list,), str(levels))):
        where = f"{levels} candidate {index + 1}"
        if not isinstance(raw, dict):
            raise LevelsError(f"{where} is not a table")
        literal = _take(raw, "literal", (str,), where)
        sizes = _candidate(raw, "name", literal, where).sizes()
        spans = []
        for k in SWEEP_CORNERS:
            values = raw[f"vsw_{k.name}"].values()
            spans.append(f"{min(values):.3f} to {max(values):.3f}")
        out.append(f"| {raw['name']} | {sizes} | " + " | ".join(spans)
                   + f" | {raw['worst_margin_mv']:.1f}"
                   + f" | {_format_current(raw['idd_half_na_tt']['25'])}"
                   + f" | {raw['idrive_up_ua_ss']['25']:.3g}"
                   + f" | {raw['idrive_down_ua_ss']['25']:.3g} |")
    return "\n".join(out) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axtern.levels")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="run the literal sweeps and write tech/levels.toml")
    run.add_argument("--jobs", type=int, default=MAX_JOBS)
    out = commands.add_parser("corners", help="write the sign-off corners")
    out.add_argument("--out", required=True)
    out.add_argument("--corners", help="corner names, separated by spaces or commas")
    out.add_argument("--levels", default=str(LEVELS_FILE))
    report = commands.add_parser("table", help="print the Markdown tables of tech/levels.toml")
    report.add_argument("--levels", default=str(LEVELS_FILE))
    args = parser.parse_args(argv)

    try:
        if args.command == "sweep":
            elapsed = sweep(workers=args.jobs)
            print(f"wrote {LEVELS_FILE} in {elapsed:.0f} s")
        elif args.command == "corners":
            names = args.corners.replace(",", " ").split() if args.corners is not None else None
            command = "python -m axtern.levels corners"
            if args.corners is not None:
                command += f' --corners "{" ".join(names)}"'
            command += f" --out {args.out}"
            short = write_corners(args.out, args.levels, names, command)
            print(f"wrote {args.out}")
            for name in short:
                print(f"warning: corner {name} misses the {LIMIT_MV:g} mV literal margin; "
                      f"see {args.levels}", file=sys.stderr)
        else:
            sys.stdout.write(table(args.levels))
    except (LevelsError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
