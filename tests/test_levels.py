import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from axtern import levels, spice
from axtern.levels import Candidate, Device, LevelsError, MarginError, Placement

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "levels" / "good.toml"
DIODE = CASES / "levels" / "diode.toml"
COMPLETE = CASES / "levels" / "complete.toml"
FAKE = CASES / "spice" / "fake_ngspice"


# READER

def test_reader_returns_corner():
    tt = levels.corner("tt", GOOD)
    assert (tt.process, tt.vdd, tt.temp, tt.vmid) == ("tt", 1.8, 25, 0.84)
    assert tt.nti_vsw == {25: 0.62, 85: 0.6, 100: 0.59}
    assert tt.signoff and tt.meets_limit
    assert not levels.corner("ss", GOOD).meets_limit


def test_reader_missing_file(tmp_path):
    with pytest.raises(LevelsError, match="does not exist"):
        levels.read(tmp_path / "levels.toml")


def test_reader_garbled_file():
    with pytest.raises(LevelsError, match="not valid TOML"):
        levels.read(CASES / "levels" / "garbled.toml")


def test_reader_missing_key():
    with pytest.raises(LevelsError, match="corner 'ss' has no key 'vmid'"):
        levels.read(CASES / "levels" / "missing_vmid.toml")


def test_reader_unknown_corner():
    with pytest.raises(LevelsError, match="unknown corner 'nokit'"):
        levels.corner("nokit", GOOD)


def test_reader_duplicate_corner(tmp_path):
    path = tmp_path / "levels.toml"
    path.write_text(GOOD.read_text().replace('name = "ff"', 'name = "tt"'))
    with pytest.raises(LevelsError, match="appears twice"):
        levels.read(path)


def test_reader_wrong_type(tmp_path):
    path = tmp_path / "levels.toml"
    path.write_text(GOOD.read_text().replace("vdd = 1.8", 'vdd = "1.8"'))
    with pytest.raises(LevelsError, match="wrong type"):
        levels.read(path)


def test_reader_returns_literals():
    chosen = levels.literals(GOOD)
    assert chosen["nti"].name == "nti_g"
    assert chosen["nti"].down == Device(levels.NFET, 0.5, 0.35, fingers=2)
    assert chosen["pti"].down == Device(levels.NFET, 0.42, 8.0)
    assert chosen["pti"].stack == 2


@pytest.mark.parametrize("old, new, message", [
    ("count = 1, fingers = 2}", "count = 1}", "nti] down has no key 'fingers'"),
    ("count = 1, fingers = 2}", 'count = 1, fingers = "2"}', "wrong type"),
    ("count = 1, fingers = 2}", "count = 1, fingers = 2.0}", "wrong type"),
    ("count = 1, fingers = 2}", "count = 1, fingers = true}", "wrong type"),
    ("count = 1, fingers = 2}", "count = 1, fingers = 0}", "fingers = 0 is under 1"),
    ("count = 2, fingers = 1}", "count = 1, fingers = 1}", "2 in series"),
    ("w = 0.5, l = 0.35", "w = 0.5, l = nan", "l = nan is not a finite number"),
    ("w = 0.42, l = 2.0", "w = 0.42, l = 0.5", "lies in the bin that is avoided"),
    ('"sky130_fd_pr__pfet_01v8_hvt", w = 0.42', '"sky130_fd_pr__pfet_01v8", w = 0.42',
     "is not sky130_fd_pr__pfet_01v8_hvt"),
])
def test_reader_refuses_garbled_device(tmp_path, old, new, message):
    path = tmp_path / "levels.toml"
    path.write_text(GOOD.read_text().replace(old, new, 1))
    for reader in (levels.read, levels.literals):
        with pytest.raises(LevelsError, match=message):
            reader(path)


def test_reader_returns_a_diode_stack_pti():
    pti = levels.literals(DIODE)["pti"]
    assert (pti.name, pti.form, pti.stack) == ("pti_d", "diode", 1)
    assert [role for role, _ in pti.devices] == list(levels.FORMS["diode"].roles)
    assert pti.device("diode") == Device(levels.NFET, 0.5, 0.15, fingers=3)
    assert pti.up == Device(levels.PFET_HVT, 1.0, 0.15, fingers=4)
    assert pti == {c.name: c for c in levels.CANDIDATES}["pti_d"]


@pytest.mark.parametrize("role", levels.FORMS["diode"].roles)
def test_reader_refuses_a_diode_stack_without_a_role(tmp_path, role):
    path = tmp_path / "levels.toml"
    lines = DIODE.read_text().splitlines(keepends=True)
    start = lines.index("[pti]\n")
    cut = next(index for index in range(start, len(lines)) if lines[index].startswith(f"{role} = "))
    path.write_text("".join(lines[:cut] + lines[cut + 1:]))
    for reader in (levels.read, levels.literals):
        with pytest.raises(LevelsError, match=f"\\[pti\\] has no key '{role}'"):
            reader(path)


@pytest.mark.parametrize("old, new, message", [
    ('form = "diode"', 'form = "ratioed"', "diode, mid_up, mid_down, out_up, out_down is not a "
                                           "device of the ratioed form"),
    ('form = "diode"', 'form = "skewed"', "the skewed form is an NTI, not an PTI"),
    ('form = "diode"', 'form = "nokit"', "unknown form 'nokit'"),
    ('form = "diode"\n', "", "\\[pti\\] has no key 'form'"),
    ("w = 0.5, l = 0.15, count = 1, fingers = 3", "w = 0.5, l = 0.15, count = 2, fingers = 3",
     "pti\\] diode: count = 2, but the diode deck has 1 in series"),
    ('mid_up = {model = "sky130_fd_pr__pfet_01v8_hvt"', 'mid_up = {model = "sky130_fd_pr__nfet_01v8"',
     "mid_up: model 'sky130_fd_pr__nfet_01v8' is not sky130_fd_pr__pfet_01v8_hvt"),
])
def test_reader_refuses_a_garbled_diode_stack(tmp_path, old, new, message):
    path = tmp_path / "levels.toml"
    text = DIODE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LevelsError, match=message):
        levels.literals(path)


def test_reader_refuses_a_device_the_form_lacks(tmp_path):
    path = tmp_path / "levels.toml"
    extra = 'diode = {model = "sky130_fd_pr__nfet_01v8", w = 0.5, l = 0.15, count = 1, fingers = 3}\n'
    path.write_text(GOOD.read_text().replace('form = "ratioed"\n', 'form = "ratioed"\n' + extra, 1))
    with pytest.raises(LevelsError, match="diode is not a device of the ratioed form"):
        levels.literals(path)


@pytest.mark.parametrize("case, message", [
    ("one_temperature", "nti_vsw holds 25, not the swept 25, 85, 100 C"),
    ("vmid_nan", "corner 'tt': vmid = nan is not a finite number"),
    ("vdd_negative", "corner 'ss': vdd = -1.6 V is not a positive supply"),
    ("process_xx", "corner 'tt': process 'xx' is not one of tt, ss, ff, sf, fs"),
    ("binary", "binary.toml is not a text file"),
])
def test_reader_refuses_bad_corner(case, message):
    with pytest.raises(LevelsError, match=message):
        levels.read(CASES / "levels" / f"{case}.toml")


def test_reader_refuses_a_folder():
    with pytest.raises(LevelsError, match="cannot be read: Is a directory"):
        levels.read(CASES / "levels")


@pytest.mark.parametrize("old, new, message", [
    ("nti_vsw = {25 = 0.62, 85 = 0.6, 100 = 0.59}", "nti_vsw = {25 = 0.62, 85 = 0.6, hot = 0.59}",
     "nti_vsw.hot = 0.59 is not a value per temperature"),
    ("nti_vsw = {25 = 0.62, 85 = 0.6, 100 = 0.59}", "nti_vsw = {25 = 0.62, 85 = 0.6, 100 = 0.59, 125 = 0.58}",
     "nti_vsw holds 25, 85, 100, 125, not the swept"),
    ("nti_vsw = {25 = 0.62, 85 = 0.6, 100 = 0.59}", "nti_vsw = {25 = 0.62, 85 = 0.6, 100 = true}",
     "nti_vsw.100 = True is not a finite number"),
    ("pti_vsw = {25 = 1.06, 85 = 1.17, 100 = 1.2}", "pti_vsw = {25 = 1.06, 85 = 1.17, 100 = 1.9}",
     "pti_vsw.100 = 1.9 V does not lie between 0 and vdd"),
    ("vmid = 0.84", "vmid = 1.84", "vmid = 1.84 V does not lie between 0 and vdd = 1.8 V"),
    ("temp = 25", "temp = 27", "temp = 27 C is not among the swept 25, 85, 100 C"),
    ("nti_margin_mv = 40.0", "nti_margin_mv = 19.9", "meets_limit = true, but nti_margin_mv 19.9 mV"),
])
def test_reader_refuses_bad_figure(tmp_path, old, new, message):
    path = tmp_path / "levels.toml"
    path.write_text(GOOD.read_text().replace(old, new, 1))
    with pytest.raises(LevelsError, match=message):
        levels.read(path)


def test_reader_accepts_a_missed_margin_printed_at_the_limit(tmp_path):
    path = tmp_path / "levels.toml"
    path.write_text(GOOD.read_text().replace("nti_margin_mv = -5.0", "nti_margin_mv = 20.0", 1))
    assert levels.corner("ss", path).nti_margin_mv == 20.0


def test_committed_levels_describe_their_candidates():
    swept = {c.name: c for c in levels.CANDIDATES}
    for literal, chosen in levels.literals().items():
        assert chosen == swept[chosen.name]
        assert chosen.literal == literal
        assert not chosen.reference
    assert levels.literals()["pti"].form == "diode"


def test_every_ratioed_pti_is_a_reference():
    ratioed = [c for c in levels.CANDIDATES if c.form == "ratioed"]
    assert ratioed and all(c.reference for c in ratioed)
    assert [c.name for c in levels.CANDIDATES if c.literal == "pti" and not c.reference] == ["pti_d"]


def test_candidate_refuses_roles_of_another_form():
    devices = (("up", Device(levels.PFET_HVT, 1.0, 0.15)), ("down", Device(levels.NFET, 0.5, 0.15)))
    with pytest.raises(LevelsError, match="roles up, down are not the diode form's"):
        Candidate("pti_x", "diode", devices)
    with pytest.raises(LevelsError, match="unknown form 'nokit'"):
        Candidate("pti_x", "nokit", devices)


def test_limits_are_the_specification_rows():
    locked = tomllib.loads((ROOT / "signoff" / "axtern.limits.toml").read_text())
    rows = {row["name"]: row for row in locked["spec"]}
    assert rows["nti_margin_mv"]["min"] == levels.LIMIT_MV
    assert rows["pti_margin_mv"]["min"] == levels.LIMIT_MV
    sweep = levels.load()["sweep"]
    assert (sweep["limit_mv"], sweep["deviation"]) == (levels.LIMIT_MV, levels.DEVIATION)


# VMID AND MARGINS

def test_central_margin_just_over_limit():
    placement = levels.place_vmid(1.8, [0.6399], [1.0401])
    assert placement.vmid == 0.84
    assert placement.nti_margin_mv == pytest.approx(20.1)
    assert placement.pti_margin_mv == pytest.approx(20.1)


def test_central_margin_just_under_limit():
    # The NTI keeps its own bound, so the PTI takes the whole shortfall.
    with pytest.raises(MarginError, match=r"\): pti_margin_mv 19.8 mV$"):
        levels.place_vmid(1.8, [0.6401], [1.0399])
    assert levels.evaluate(1.8, [0.6401], [1.0399]).vmid == 0.8401


def test_vmid_sits_twice_the_limit_over_the_nti():
    placement = levels.place_vmid(1.8, [0.5848, 0.5688, 0.5646], [1.2, 1.15])
    assert placement.vmid == 0.8048
    assert placement.nti_margin_mv == pytest.approx(2 * levels.LIMIT_MV)
    assert placement.pti_margin_mv == pytest.approx(1150.0 - 804.8 - 180.0)
    assert levels.HEADROOM_MV == 2 * levels.LIMIT_MV


def test_window_just_wide_enough():
    placement = levels.place_vmid(1.8, [0.6], [1.0])
    assert placement.vmid == 0.8
    assert placement.nti_margin_mv == pytest.approx(levels.LIMIT_MV)
    assert placement.pti_margin_mv == pytest.approx(levels.LIMIT_MV)


def test_window_just_too_narrow():
    with pytest.raises(MarginError, match=r"\): pti_margin_mv 19.9 mV$"):
        levels.place_vmid(1.8, [0.6], [0.9999])
    placement = levels.evaluate(1.8, [0.6], [0.9999])
    assert placement.vmid == 0.8
    assert placement.nti_margin_mv == pytest.approx(levels.LIMIT_MV)


# The rule asks for 0.82 V. A window 30 mV wide (PTI at 1.03 V) caps VMID at its middle, 0.815 V,
# while one 50 mV wide (1.05 V) leaves the rule's VMID under the middle (0.825 V).
@pytest.mark.parametrize("pti, vmid", [(1.03, 0.815), (1.04, 0.82), (1.05, 0.82)])
def test_vmid_capped_at_the_middle_of_the_window(pti, vmid):
    placement = levels.place_vmid(1.8, [0.6], [pti])
    assert placement.vmid == vmid
    assert placement.nti_margin_mv == pytest.approx((vmid - 0.78) * 1000)
    assert placement.pti_margin_mv == pytest.approx((pti - vmid - 0.18) * 1000)


@pytest.mark.parametrize("nti, pti", [([0.61, 0.6], [1.1, 1.05]), ([0.6, 0.61], [1.05, 1.1])])
def test_window_margin_takes_the_worst_points(nti, pti):
    assert levels.window_margin_mv(1.8, nti, pti) == pytest.approx((1.05 - 0.61) / 2 * 1000 - 180)
    assert levels.window_margin_mv(1.8, [0.19, 0.6], pti) == pytest.approx(10.0)
    assert levels.window_margin_mv(1.8, nti, [1.05, 1.63]) == pytest.approx(-10.0)


def test_low_margin_limit():
    placement = levels.place_vmid(1.8, [0.2001, 0.25], [1.0])
    assert placement.nti_low_margin_mv == pytest.approx(20.1)
    with pytest.raises(MarginError, match="nti_low_margin_mv 19.9 mV"):
        levels.place_vmid(1.8, [0.1999, 0.25], [1.0])


def test_high_margin_limit():
    placement = levels.place_vmid(1.8, [0.6], [1.4, 1.5999])
    assert placement.pti_high_margin_mv == pytest.approx(20.1)
    with pytest.raises(MarginError, match="pti_high_margin_mv 19.9 mV"):
        levels.place_vmid(1.8, [0.6], [1.4, 1.6001])


@pytest.mark.parametrize("nti, pti", [([0.62, 0.65], [1.10, 1.07]), ([0.65, 0.62], [1.07, 1.10])])
def test_worst_switching_points(nti, pti):
    placement = levels.place_vmid(1.8, nti, pti)
    assert placement.nti_worst == 0.65
    assert placement.pti_worst == 1.07
    assert placement.vmid == 0.86
    assert placement.nti_low_margin_mv == pytest.approx(440.0)
    assert placement.pti_high_margin_mv == pytest.approx(520.0)


def test_vmid_to_a_tenth_of_a_millivolt():
    assert levels.place_vmid(1.8, [0.58484], [1.2]).vmid == 0.8048
    assert levels.place_vmid(1.8, [0.58484], [1.0246]).vmid == 0.8047


@pytest.mark.parametrize("least", levels.MARGINS)
def test_worst_margin_is_the_least_of_four(least):
    margins = {name: 300.0 + 10 * index for index, name in enumerate(levels.MARGINS)}
    margins[least] = 25.0
    placement = Placement(vdd=1.8, vmid=0.84, nti_worst=0.6, pti_worst=1.08, **margins)
    assert placement.worst_mv == 25.0


def test_literals_in_wrong_order_refused():
    with pytest.raises(MarginError, match=r"\): pti_margin_mv -780.0 mV$"):
        levels.place_vmid(1.8, [1.05], [0.65])


@pytest.mark.parametrize("nti, pti", [([], [1.05]), ([0.6], [])])
def test_no_switching_points_refused(nti, pti):
    with pytest.raises(LevelsError, match="needs at least one NTI and one PTI switching point"):
        levels.place_vmid(1.8, nti, pti)


@pytest.mark.parametrize("first, last", [(0.5300, 0.5311), (0.5311, 0.5300)])
def test_crossings_just_over_a_millivolt_apart_refused(first, last):
    with pytest.raises(LevelsError, match=f"nti_x crosses VDD/2 at {first:.4f} and {last:.4f} V"):
        levels.switching_point(first, last, "nti_x")


@pytest.mark.parametrize("first, last", [(0.5300, 0.5309), (0.5309, 0.5300)])
def test_crossings_within_a_millivolt_accepted(first, last):
    assert levels.switching_point(first, last, "nti_x") == first


def test_margin_against_hand_calculation():
    placement = levels.place_vmid(1.8, [0.5848, 0.5688, 0.5646], [1.0549, 1.1707, 1.1991])
    assert placement.vmid == 0.8048
    assert placement.nti_margin_mv == pytest.approx((0.8048 - 0.5848 - 0.18) * 1000)
    assert placement.pti_margin_mv == pytest.approx((1.0549 - 0.8048 - 0.18) * 1000)
    assert placement.nti_low_margin_mv == pytest.approx((0.5646 - 0.18) * 1000)
    assert placement.pti_high_margin_mv == pytest.approx((1.62 - 1.1991) * 1000)


def test_slow_corner_of_the_sweep_refused():
    ss = levels.corner("ss")
    if ss.meets_limit:
        assert levels.place_vmid(ss.vdd, ss.nti_vsw.values(), ss.pti_vsw.values()).vmid == ss.vmid
        return
    short = [f"{name} {getattr(ss, name):.1f} mV" for name in levels.MARGINS
             if getattr(ss, name) < levels.LIMIT_MV]
    assert short
    with pytest.raises(MarginError, match=", ".join(short)):
        levels.place_vmid(ss.vdd, ss.nti_vsw.values(), ss.pti_vsw.values())


def test_committed_levels_agree_with_their_switching_points():
    for corner in levels.read().values():
        placement = levels.evaluate(corner.vdd, corner.nti_vsw.values(), corner.pti_vsw.values())
        assert placement.vmid == pytest.approx(corner.vmid, abs=1e-4)
        assert placement.nti_margin_mv == pytest.approx(corner.nti_margin_mv, abs=0.15)
        assert placement.pti_margin_mv == pytest.approx(corner.pti_margin_mv, abs=0.15)
        assert placement.nti_low_margin_mv == pytest.approx(corner.nti_low_margin_mv, abs=0.15)
        assert placement.pti_high_margin_mv == pytest.approx(corner.pti_high_margin_mv, abs=0.15)
        assert corner.meets_limit == (not levels.shortfalls(placement))


# CANDIDATES

@pytest.mark.parametrize("device, message", [
    (Device(levels.NFET, 0.41, 0.35), "W = 0.41 um is under 0.42 um"),
    (Device(levels.NFET, 0.42, 0.355), "size 0.355 um is not a multiple of 0.01 um"),
    (Device(levels.NFET, 0.42, 0.14), "L = 0.14 um is under 0.15 um"),
    (Device(levels.PFET_HVT, 0.42, 0.5), "W/L 0.42/0.5 lies in the bin that is avoided"),
    (Device(levels.PFET_HVT, 0.42, 0.51), "W/L 0.42/0.51 lies in the bin that is avoided"),
    (Device(levels.NFET, math.inf, 0.35), "is not a finite size"),
])
def test_size_refused(device, message):
    with pytest.raises(LevelsError, match=message):
        levels.check_size(device)


@pytest.mark.parametrize("device", [
    Device(levels.NFET, 0.42, 0.15),
    Device(levels.PFET_HVT, 0.42, 0.49),
    Device(levels.PFET_HVT, 0.42, 0.52),
    Device(levels.PFET_HVT, 0.43, 0.5),
    Device(levels.NFET, 0.42, 0.5),
    Device(levels.PFET_HVT, 0.42, 2.0),
    Device(levels.NFET, 0.5, 0.35, fingers=2),
])
def test_size_accepted(device):
    assert levels.check_size(device) is device


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_fingers_refused(fingers):
    with pytest.raises(LevelsError, match="fingers"):
        levels.check_size(Device(levels.NFET, 0.5, 0.35, fingers=fingers))


def test_fingers_in_sizes_area_and_deck():
    nti = levels.skewed("nti_x", Device(levels.PFET_HVT, 0.42, 2.0),
                        Device(levels.NFET, 0.5, 0.35, fingers=2))
    assert nti.sizes() == "P 0.42/2 ; N 0.5/0.35 m=2"
    assert nti.gate_area == pytest.approx(0.42 * 2.0 + 2 * 0.5 * 0.35)
    assert nti.params()["down_m"] == 2 and nti.params()["up_m"] == 1
    assert PTI.sizes() == "P 4/0.15 ; N 2 x 0.42/8"
    assert PTI.gate_area == pytest.approx(4.0 * 0.15 + 2 * 0.42 * 8.0)


def test_finger_width_decides_small():
    assert _nti("nti_fingers", 0.6, fingers=2).small
    assert not _nti("nti_wide", 1.2).small


@pytest.mark.parametrize("down_w, up_l, small", [
    (1.0, 2.0, True),
    (1.01, 2.0, False),
    (1.0, 2.01, False),
])
def test_small_cell_edges(down_w, up_l, small):
    assert _nti("nti_edge", down_w, up_l=up_l).small is small


def test_chosen_nti_is_small():
    assert {c.name: c for c in levels.CANDIDATES}["nti_g"].small


@pytest.mark.parametrize("form", levels.FORMS)
def test_decks_read_every_size(form):
    candidate = next(c for c in levels.CANDIDATES if c.form == form)
    text = candidate.deck.read_text()
    assert candidate.deck.name == levels.FORMS[form].deck
    for name in candidate.params():
        assert f"{{{name}}}" in text
    for role, _ in candidate.devices:
        assert text.count(f"m={{{role}_m}}") == candidate.count(role) == \
            (levels.STACK[form] if role == "down" else 1)


def test_diode_stack_sizes_and_area():
    pti = {c.name: c for c in levels.CANDIDATES}["pti_d"]
    assert pti.sizes() == ("P 1/0.15 m=4 ; N 0.5/0.15 ; diode 0.5/0.15 m=3 ; "
                           "mid P 0.42/0.15, N 0.42/0.15 ; out P 1/0.15, N 0.42/0.15")
    assert pti.gate_area == pytest.approx((4 * 1.0 + 0.5 + 3 * 0.5 + 0.42 + 0.42 + 1.0 + 0.42) * 0.15)
    assert pti.params()["diode_m"] == 3 and pti.params()["out_up_w"] == 1.0
    assert not pti.small


def _switching(points):
    """Switching points of every corner and temperature, from one value or a value per corner
    (a corner left out of the table takes its "other" entry)."""
    def value_at(value, corner):
        if not isinstance(value, dict):
            return value
        return value.get(corner.name, value.get("other"))

    return {(name, corner.name, t): value_at(value, corner)
            for name, value in points.items()
            for corner in levels.SWEEP_CORNERS for t in levels.TEMPS}


def _nti(name, down_w, up_l=1.0, fingers=1, reference=False):
    return levels.skewed(name, Device(levels.PFET_HVT, 0.42, up_l),
                         Device(levels.NFET, down_w, 0.35, fingers), reference)


PTI = levels.ratioed("pti_x", Device(levels.PFET_HVT, 4.0, 0.15), Device(levels.NFET, 0.42, 8.0))


@pytest.mark.parametrize("order", [1, -1])
def test_choose_best_margin(order):
    candidates = [_nti("nti_low", 1.0), _nti("nti_high", 0.42), PTI][::order]
    switching = _switching({"nti_low": 0.55, "nti_high": 0.57, "pti_x": 1.0})
    nti, pti, placements, scores = levels.choose(candidates, switching)
    assert (nti.name, pti.name) == ("nti_low", "pti_x")
    assert scores["nti_high", "pti_x"] < scores["nti_low", "pti_x"]


# nti_uneven has the best margin of all at one corner and the worst at another, so only the
# least over corners puts it behind nti_even (50.0 mV against 30.0 or 10.0 mV).
@pytest.mark.parametrize("uneven, least", [({"tt": 0.40, "ss": 0.62, "other": 0.40}, 30.0),
                                           ({"tt": 0.62, "ss": 0.40, "other": 0.40}, 10.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_margin_over_corners(uneven, least, order):
    candidates = [_nti("nti_uneven", 1.0), _nti("nti_even", 1.0), PTI][::order]
    switching = _switching({"nti_uneven": uneven, "nti_even": 0.54, "pti_x": 1.0})
    nti, pti, placements, scores = levels.choose(candidates, switching)
    assert nti.name == "nti_even"
    assert scores["nti_even", "pti_x"] == pytest.approx(50.0)
    assert scores["nti_uneven", "pti_x"] == pytest.approx(least)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_near_tie_goes_to_smaller_area(order):
    candidates = [_nti("nti_wide", 1.0), _nti("nti_narrow", 0.42), PTI][::order]
    switching = _switching({"nti_wide": 0.5600, "nti_narrow": 0.5608, "pti_x": 1.0})
    assert levels.choose(candidates, switching)[0].name == "nti_narrow"


# A 0.6 mV lead is past the 0.5 mV window, so the larger area wins it.
@pytest.mark.parametrize("order", [1, -1])
def test_choose_lead_past_the_window_beats_smaller_area(order):
    candidates = [_nti("nti_wide", 1.0), _nti("nti_narrow", 0.42), PTI][::order]
    switching = _switching({"nti_wide": 0.5600, "nti_narrow": 0.5612, "pti_x": 1.0})
    nti, pti, placements, scores = levels.choose(candidates, switching)
    assert scores["nti_wide", "pti_x"] - scores["nti_narrow", "pti_x"] == pytest.approx(0.6)
    assert nti.name == "nti_wide"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_equal_areas_go_to_larger_margin(order):
    candidates = [_nti("nti_one", 0.5), _nti("nti_two", 0.5), PTI][::order]
    switching = _switching({"nti_one": 0.5606, "nti_two": 0.5600, "pti_x": 1.0})
    assert levels.choose(candidates, switching)[0].name == "nti_two"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_never_takes_a_reference(order):
    pti_reference = levels.ratioed("pti_reference", PTI.up, Device(levels.NFET, 0.42, 16.0),
                                   reference=True)
    candidates = [_nti("nti_reference", 1.0, reference=True), _nti("nti_plain", 1.0), PTI,
                  pti_reference][::order]
    switching = _switching({"nti_reference": 0.50, "nti_plain": 0.56, "pti_x": 1.0,
                            "pti_reference": 1.10})
    nti, pti, placements, scores = levels.choose(candidates, switching)
    assert (nti.name, pti.name) == ("nti_plain", "pti_x")
    assert max(scores.values()) == scores["nti_reference", "pti_reference"]
    assert scores["nti_plain", "pti_reference"] > scores["nti_plain", "pti_x"]
    assert scores["nti_reference", "pti_x"] > scores["nti_plain", "pti_x"]


# The PTI misses at a recorded corner whichever NTI it meets, and the NTI that is worse there
# must still win on the sign-off corners.
@pytest.mark.parametrize("recorded", ["ff", "sf", "fs"])
@pytest.mark.parametrize("order", [1, -1])
def test_choose_ignores_recorded_corners(recorded, order):
    candidates = [_nti("nti_skew", 1.0), _nti("nti_plain", 1.0), PTI][::order]
    switching = _switching({"nti_skew": {recorded: 0.70, "other": 0.54},
                            "nti_plain": {recorded: 0.60, "other": 0.55},
                            "pti_x": {recorded: 0.95, "other": 1.0}})
    nti, pti, placements, scores = levels.choose(candidates, switching)
    assert nti.name == "nti_skew"
    assert scores["nti_skew", "pti_x"] == pytest.approx(50.0)
    assert set(placements) == {k.name for k in levels.SWEEP_CORNERS}
    assert levels.shortfalls(placements[recorded])


def test_choose_refuses_when_every_pti_is_a_reference():
    reference = levels.ratioed("pti_reference", PTI.up, PTI.down, reference=True)
    with pytest.raises(LevelsError, match="a PTI that is not a reference"):
        levels.choose([_nti("nti_plain", 1.0), reference], _switching(
            {"nti_plain": 0.55, "pti_reference": 1.0}))


def test_choose_skips_large_nti():
    candidates = [_nti("nti_long", 1.0, up_l=3.0), _nti("nti_short", 1.0), PTI]
    switching = _switching({"nti_long": 0.50, "nti_short": 0.55, "pti_x": 1.0})
    assert levels.choose(candidates, switching)[0].name == "nti_short"


# SWEEP WITHOUT NGSPICE
# The committed first-pass switching points stand in for ngspice, so the sweep's choice, VMID
# and writer are run on figures with a known outcome.

def _recorded():
    data = levels.load()
    return {(c["name"], k.name, t): c[f"vsw_{k.name}"][str(t)]
            for c in data["candidate"] for k in levels.SWEEP_CORNERS for t in levels.TEMPS}


def _simulator(moved=0.0, points=None):
    """Stand-in for one ngspice run. The second pass of the NTI at ss 25 C is moved by ``moved``
    volts, and ``points`` maps a candidate and corner to a switching point in place of the
    recorded ones."""
    recorded = _recorded() if points is None else None

    def simulate(job):
        candidate, corner, temp, vmid, folder = job
        if points is None:
            vsw = recorded[candidate.name, corner.name, temp]
        else:
            vsw = points(candidate, corner)
        if "chosen" in folder.parts and (candidate.literal, corner.name, temp) == ("nti", "ss", 25):
            vsw += moved
        figures = {"vsw": vsw, "vsw_last": vsw, "idd_mid": 1e-8, "idrive_up": 1e-6,
                   "idrive_down": 1e-6}
        for index, name in enumerate(levels.INPUTS):
            figures[f"vout_{name}"] = corner.vdd if index < 2 else 0.0
            figures[f"idd_{name}"] = 1e-9 * (index + 1)
        return figures

    return simulate


def _fake_sweep(monkeypatch, out, moved=0.0, points=None):
    monkeypatch.setattr(levels, "_simulate", _simulator(moved, points))
    return levels.sweep(out)


def test_sweep_writes_what_it_chose(tmp_path, monkeypatch):
    out = tmp_path / "levels.toml"
    recorded = _recorded()
    committed = levels.read()
    elapsed, misses = _fake_sweep(monkeypatch, out)
    text = out.read_text()
    assert text.splitlines()[0] == ("# Generated by `python -m axtern.levels sweep` from "
                                    f"{levels.SWEEP_SOURCES}; do not edit.")
    assert {literal: c.name for literal, c in levels.literals(out).items()} == \
           {"nti": "nti_g", "pti": "pti_d"}
    for name, corner in levels.read(out).items():
        placement = levels.evaluate(corner.vdd,
                                    [recorded["nti_g", name, t] for t in levels.TEMPS],
                                    [recorded["pti_d", name, t] for t in levels.TEMPS])
        assert f'name = "{name}"' in text and f"vmid = {placement.vmid!r}\n" in text
        assert corner.vmid == placement.vmid == committed[name].vmid
        assert corner.meets_limit == committed[name].meets_limit
        assert corner.nti_margin_mv == pytest.approx(placement.nti_margin_mv, abs=0.05)
    assert [text.split(":")[0] for text in misses] == \
           [name for name, c in committed.items() if not c.signoff and not c.meets_limit]
    assert not list(tmp_path.glob(".*.part"))


def test_sweep_second_pass_within_half_a_millivolt(tmp_path, monkeypatch):
    _fake_sweep(monkeypatch, tmp_path / "levels.toml", moved=0.0004)
    assert levels.corner("ss", tmp_path / "levels.toml").nti_vsw[25] == \
        levels.corner("ss").nti_vsw[25]


def test_sweep_second_pass_just_past_half_a_millivolt(tmp_path, monkeypatch):
    vsw = levels.corner("ss").nti_vsw[25] + 0.0006
    with pytest.raises(LevelsError, match=f"nti_g at ss 25 C switched at {vsw:.4f} V in the second pass"):
        _fake_sweep(monkeypatch, tmp_path / "levels.toml", moved=0.0006)
    assert list(tmp_path.iterdir()) == []


# RECORDED CORNERS
# Every NTI switches at 0.55 V and the PTI at 1.05 V, except where a test moves the PTI.

def _points(pti_at):
    def points(candidate, corner):
        if candidate.literal == "nti":
            return 0.55
        return pti_at.get(corner.name, 1.05)
    return points


def test_sweep_reports_a_recorded_miss_and_passes(tmp_path, monkeypatch):
    out = tmp_path / "levels.toml"
    elapsed, misses = _fake_sweep(monkeypatch, out, points=_points({"sf": 0.90}))
    # sf: VMID stays on the NTI's bound, 0.55 + 0.18 + 0.02 V, and the PTI takes the miss.
    assert misses == ["sf: pti_margin_mv -30.0 mV"]
    corners = levels.read(out)
    assert not corners["sf"].meets_limit and corners["sf"].vmid == 0.75
    assert corners["sf"].nti_margin_mv == pytest.approx(levels.LIMIT_MV)
    assert all(c.meets_limit for name, c in corners.items() if name != "sf")


def test_sweep_fails_on_a_signoff_miss_and_names_recorded_ones(tmp_path, monkeypatch):
    out = tmp_path / "levels.toml"
    with pytest.raises(MarginError, match=r"wrote .* at sign-off corner ss: pti_margin_mv -20.0 mV; "
                                          r"recorded corner fs: pti_margin_mv -30.0 mV$"):
        _fake_sweep(monkeypatch, out, points=_points({"ss": 0.87, "fs": 0.90}))
    corners = levels.read(out)
    assert [name for name, c in corners.items() if not c.meets_limit] == ["ss", "fs"]


@pytest.mark.parametrize("pti_at, status, err", [
    ({}, 0, ""),
    ({"sf": 0.90, "ff": 0.95}, 0,
     "miss at recorded corner ff: pti_margin_mv -10.0 mV (recorded only, so the sweep still passes)\n"
     "miss at recorded corner sf: pti_margin_mv -30.0 mV (recorded only, so the sweep still passes)\n"),
    ({"ss": 0.87}, 1, r"error: wrote {out} after [0-9]+ s, but no VMID holds every margin at 20 mV "
                      r"with nti_c and pti_d at sign-off corner ss: pti_margin_mv -20.0 mV\n"),
])
def test_sweep_command_reports_misses(tmp_path, monkeypatch, capsys, pti_at, status, err):
    out = tmp_path / "levels.toml"
    monkeypatch.setattr(levels, "LEVELS_FILE", out)
    monkeypatch.setattr(levels, "_simulate", _simulator(points=_points(pti_at)))
    assert levels.main(["sweep"]) == status
    printed, error = capsys.readouterr()
    if status:
        assert re.fullmatch(err.format(out=out), error)
        assert printed == ""
    else:
        assert error == err
        assert re.fullmatch(rf"wrote {out} in [0-9]+ s; every sign-off corner meets the 20 mV "
                            r"margins\n", printed)
    assert out.is_file()


def test_sweep_refuses_too_many_jobs(tmp_path):
    with pytest.raises(LevelsError, match="at most 3 ngspice processes"):
        levels.sweep(tmp_path / "levels.toml", workers=levels.MAX_JOBS + 1)


# TABLES

def test_table_shows_fingers():
    assert "| nti_g | P 0.42/2 ; N 0.5/0.35 m=2 |" in levels.table()


def test_table_starts_with_the_marker():
    first = levels.table(COMPLETE).splitlines()[0]
    assert first == ("<!-- Generated by `python -m axtern.levels table --levels "
                     "tests/cases/levels/complete.toml` from tests/cases/levels/complete.toml; "
                     "do not edit. -->")
    assert levels.table().splitlines()[0] == \
        "<!-- Generated by `python -m axtern.levels table` from tech/levels.toml; do not edit. -->"


def test_levels_note_holds_the_current_tables():
    note = (ROOT / "doc" / "levels.md").read_text()
    corners, candidates = levels.table().split("### Candidates\n\n")
    assert corners in note
    assert candidates in note


# SIGN-OFF CORNERS

def test_corner_file(tmp_path):
    out = tmp_path / "corners.toml"
    short = levels.write_corners(out, GOOD)
    text = out.read_text()
    assert text.splitlines()[0] == (
        f"# Generated by `python -m axtern.levels corners --levels tests/cases/levels/good.toml "
        f"--out {out}` from tests/cases/levels/good.toml; do not edit.")
    assert short == ["ss"]
    assert '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n' \
           'params = {vmid = 0.84}\n\n' in text
    data = tomllib.loads(text)
    assert [(c["name"], c["temp"], c["params"]["vmid"]) for c in data["corner"]] == \
           [("tt", 25, 0.84), ("ss", 100, 0.7)]


def test_corner_file_comments_a_missed_limit(tmp_path):
    out = tmp_path / "corners.toml"
    levels.write_corners(out, GOOD, ["ss", "tt"])
    lines = out.read_text().splitlines()
    ss, tt = (lines.index(f'name = "{name}"') for name in ("ss", "tt"))
    assert lines[ss - 2] == ("# ss: no VMID holds every literal margin at 20 mV over 25, 85, 100 C "
                             "(nti_margin_mv -5.0, pti_margin_mv -5.0)")
    assert lines[tt - 2] == ""
    assert sum(line.startswith("# ") for line in lines) == 2


def test_corner_file_keeps_vmid_to_a_tenth_of_a_millivolt(tmp_path):
    out = tmp_path / "corners.toml"
    levels.write_corners(out, COMPLETE)
    written = {c["name"]: c["params"]["vmid"] for c in tomllib.loads(out.read_text())["corner"]}
    assert written == {name: c.vmid for name, c in levels.read(COMPLETE).items() if c.signoff}
    assert written == {"tt": 0.8199, "ss": 0.6948}


def test_corner_file_with_liberty(tmp_path):
    out = tmp_path / "corners.toml"
    levels.write_corners(out, GOOD, ["tt", "ss"], lib="lib/axtern__{lib_corner}.lib")
    text = out.read_text()
    assert '--lib lib/axtern__{lib_corner}.lib --out' in text.splitlines()[0]
    data = tomllib.loads(text)
    assert [c["lib"] for c in data["corner"]] == [["lib/axtern__tt_025C_1v80.lib"],
                                                 ["lib/axtern__ss_100C_1v60.lib"]]
    without = tmp_path / "plain.toml"
    levels.write_corners(without, GOOD, ["tt", "ss"])
    assert all("lib" not in c for c in tomllib.loads(without.read_text())["corner"])


@pytest.mark.parametrize("pattern, message", [
    ("lib/axtern.lib", "has no {lib_corner}"),
    ("lib/{corner}/axtern__{lib_corner}.lib", "may hold only the field {lib_corner}"),
])
def test_corner_file_refuses_a_bad_liberty_pattern(tmp_path, pattern, message):
    with pytest.raises(LevelsError, match=message):
        levels.write_corners(tmp_path / "corners.toml", GOOD, lib=pattern)
    assert list(tmp_path.iterdir()) == []


def test_corner_file_refuses_unknown_and_recorded_corners(tmp_path):
    with pytest.raises(LevelsError, match="unknown corner 'nokit'"):
        levels.write_corners(tmp_path / "corners.toml", GOOD, ["tt", "nokit"])
    with pytest.raises(LevelsError, match="recorded only"):
        levels.write_corners(tmp_path / "corners.toml", GOOD, ["ff"])
    assert list(tmp_path.iterdir()) == []


def test_corner_file_keeps_the_old_file_on_error(tmp_path):
    out = tmp_path / "corners.toml"
    out.write_text("old\n")
    with pytest.raises(LevelsError, match="named more than once"):
        levels.write_corners(out, GOOD, ["tt", "tt"])
    assert out.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["corners.toml"]


# COMMAND LINE

def _levels_command(capsys, *argv):
    status = levels.main(list(argv))
    out, err = capsys.readouterr()
    return status, out, err


def test_corners_command_splits_on_commas(tmp_path, capsys):
    out = tmp_path / "corners.toml"
    status, printed, err = _levels_command(capsys, "corners", "--corners", "ss,tt", "--levels",
                                           str(GOOD), "--out", str(out))
    assert status == 0
    assert [c["name"] for c in tomllib.loads(out.read_text())["corner"]] == ["ss", "tt"]
    assert '--corners "ss tt"' in out.read_text().splitlines()[0]
    assert err == "warning: corner ss misses the 20 mV literal margin; see tests/cases/levels/good.toml\n"


@pytest.mark.parametrize("argv, message", [
    (["--corners", "tt,tt"], "corner tt is named more than once"),
    (["--corners", " , "], "names no corner"),
    (["--levels", "tests/cases/levels/vmid_nan.toml"], "vmid = nan is not a finite number"),
    (["--levels", "tests/cases/levels/vdd_negative.toml"], "vdd = -1.6 V is not a positive supply"),
    (["--levels", "tests/cases/levels/process_xx.toml"], "process 'xx' is not one of"),
    (["--levels", "tests/cases/levels/one_temperature.toml"], "nti_vsw holds 25, not the swept"),
    (["--levels", "tests/cases/levels/binary.toml"], "is not a text file"),
    (["--levels", "tests/cases/levels"], "cannot be read: Is a directory"),
])
def test_corners_command_refuses(tmp_path, capsys, monkeypatch, argv, message):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "corners.toml"
    status, printed, err = _levels_command(capsys, "corners", "--out", str(out), *argv)
    assert status == 1
    assert printed == ""
    assert err.startswith("error: ") and message in err and err.count("\n") == 1
    assert list(tmp_path.iterdir()) == []


def test_corners_command_refuses_a_folder_as_output(tmp_path, capsys):
    status, printed, err = _levels_command(capsys, "corners", "--levels", str(GOOD), "--out",
                                           str(tmp_path))
    assert (status, printed) == (1, "")
    assert err == f"error: {tmp_path} is a directory\n"
    assert list(tmp_path.iterdir()) == []


def test_corners_command_refuses_an_output_under_a_file(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    status, printed, err = _levels_command(capsys, "corners", "--levels", str(GOOD), "--out",
                                           str(tmp_path / "file" / "corners.toml"))
    assert (status, printed) == (1, "")
    assert err.startswith("error: cannot write") and err.count("\n") == 1


@pytest.mark.parametrize("case, message", [
    ("good", "corner 'tt' has no key 'nti_vout'"),
    ("short_vout", "nti_vout.85 = [1.8, 0.0179, 0.0009, 0.0] is not a list of 5 numbers"),
    ("missing_vsw_ff", "candidate 1 has no key 'vsw_ff'"),
    ("string_margin", "candidate 2: window_margin_mv = '-2.1' has the wrong type"),
    ("one_temperature", "nti_vsw holds 25, not the swept"),
    ("binary", "is not a text file"),
])
def test_table_command_refuses(capsys, case, message):
    status, printed, err = _levels_command(capsys, "table", "--levels",
                                           str(CASES / "levels" / f"{case}.toml"))
    assert (status, printed) == (1, "")
    assert err.startswith("error: ") and message in err and err.count("\n") == 1


def test_table_command_refuses_a_folder(capsys):
    status, printed, err = _levels_command(capsys, "table", "--levels", str(CASES / "levels"))
    assert (status, printed) == (1, "")
    assert "cannot be read: Is a directory" in err and err.count("\n") == 1


def test_table_command_as_a_module():
    done = subprocess.run([sys.executable, "-m", "axtern.levels", "table", "--levels",
                           "tests/cases/levels/good.toml"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "error: tests/cases/levels/good.toml corner 'tt' has no key 'nti_vout'\n"


def test_table_command_prints_a_whole_file(capsys):
    status, printed, err = _levels_command(capsys, "table", "--levels", str(COMPLETE))
    assert (status, err) == (0, "")
    assert printed == levels.table(COMPLETE)
    assert "| nti_g | P 0.42/2 ; N 0.5/0.35 m=2 | 0.565 to 0.585 |" in printed


# NGSPICE RUNNER

def test_parse_figures():
    figures = spice.parse((CASES / "spice" / "good.out").read_text())
    assert figures == {"vout_low": 1.8, "idd_mid": 2.418e-08, "vsw": 0.6034}


@pytest.mark.parametrize("text", [
    "vsw = 0.6o34\n",
    "vsw = nan\n",
    "vsw = 0.60\nvsw = 0.61\n",
    "Error: unknown subckt\n",
    " meas dc vsw find v(in) when v(y)=0.9 failed!\n",
])
def test_parse_refuses(text):
    with pytest.raises(spice.SpiceError):
        spice.parse(text)


def _fake_run(tmp_path, monkeypatch, log, expect=(), exit_status=0, sleep=None, timeout=30):
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(CASES / "spice" / log))
    monkeypatch.setenv("FAKE_NGSPICE_EXIT", str(exit_status))
    if sleep:
        monkeypatch.setenv("FAKE_NGSPICE_SLEEP", str(sleep))
    return spice.run(levels.BENCHES / "nti.sp", tmp_path / "run", ".param vdd = 1.8\n",
                     expect=expect, timeout=timeout, ngspice=str(FAKE))


def test_run_collects_figures(tmp_path, monkeypatch):
    figures = _fake_run(tmp_path, monkeypatch, "good.out", expect=["vsw"])
    assert figures["vsw"] == 0.6034
    assert (tmp_path / "run" / ".spiceinit").read_text().count("num_threads=1") == 1
    assert (tmp_path / "run" / "corner.spice").read_text() == ".param vdd = 1.8\n"


def test_run_garbled_output_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="does not parse"):
        _fake_run(tmp_path, monkeypatch, "garbled.out")


def test_run_ngspice_error_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        _fake_run(tmp_path, monkeypatch, "error.out")


def test_run_exit_status_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="status 1"):
        _fake_run(tmp_path, monkeypatch, "good.out", exit_status=1)


def test_run_exit_status_names_the_first_error(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match=r"status 1: Error: Mismatch of .subckt ... .ends statements! \(in "):
        _fake_run(tmp_path, monkeypatch, "no_ends.out", exit_status=1)


# Real ngspice runs, which stop while reading the deck.
@pytest.mark.parametrize("header, message", [
    (".subckt half a b\nr1 a b 1k\n", "Error: Mismatch of .subckt ... .ends statements!"),
    (None, "section definition nokit not found"),
])
def test_ngspice_exit_names_its_cause(tmp_path, header, message):
    if header is None:
        header = f".lib {spice.model_library()} nokit\n"
    with pytest.raises(spice.SpiceError, match="exited with status 1: ") as error:
        spice.run(CASES / "spice" / "include_header.sp", tmp_path / "run", header)
    assert message in str(error.value) and "\n" not in str(error.value)


def test_run_missing_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="did not print vsw_last"):
        _fake_run(tmp_path, monkeypatch, "good.out", expect=["vsw", "vsw_last"])


def test_run_timeout_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="timed out"):
        _fake_run(tmp_path, monkeypatch, "good.out", sleep=20, timeout=0.5)


def test_run_missing_executable_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(levels.BENCHES / "nti.sp", tmp_path / "run", "", ngspice=str(tmp_path / "ngspice"))


def test_run_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(CASES / "spice" / "good.out"))
    with pytest.raises(spice.SpiceError, match="deck .*absent.sp does not exist"):
        spice.run(tmp_path / "absent.sp", tmp_path / "run", "", ngspice=str(FAKE))
    assert not (tmp_path / "run").exists()


def test_run_folder_that_is_a_file_fails(tmp_path, monkeypatch):
    (tmp_path / "run").write_text("")
    with pytest.raises(spice.SpiceError, match="cannot prepare the run folder"):
        _fake_run(tmp_path, monkeypatch, "good.out")


def test_header_refuses_unknown_process():
    with pytest.raises(spice.SpiceError, match="unknown process 'nokit'"):
        spice.header("nokit", 25, {"vdd": 1.8})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1.8", True, None])
def test_header_refuses_a_parameter_that_is_not_a_finite_number(value):
    with pytest.raises(spice.SpiceError, match=r"parameter vmid = .* is not a finite number"):
        spice.header("tt", 25, {"vdd": 1.8, "vmid": value})


@pytest.mark.parametrize("temp", [math.nan, math.inf, "25"])
def test_header_refuses_a_temperature_that_is_not_a_finite_number(temp):
    with pytest.raises(spice.SpiceError, match="temperature .* is not a finite number"):
        spice.header("tt", temp, {"vdd": 1.8})


def test_header_refuses_a_name_that_is_not_an_identifier():
    with pytest.raises(spice.SpiceError, match="'vdd x' is not a SPICE identifier"):
        spice.header("tt", 25, {"vdd x": 1.8})


def test_header_writes_each_parameter():
    text = spice.header("ss", 100, {"vdd": 1.6, "vmid": 0.6948, "down_m": 2})
    assert text.splitlines()[1:] == [".temp 100", ".param vdd = 1.6", ".param vmid = 0.6948",
                                     ".param down_m = 2"]
    assert spice.header_params(text) == {"vdd": "1.6", "vmid": "0.6948", "down_m": "2"}


def test_header_params_last_wins():
    text = ".PARAM VDD=1.8 vmid=0.8\n* .param vdd=2.0\n.param  vmid = 0.82\n.temp 25\n"
    assert spice.header_params(text) == {"vdd": "1.8", "vmid": "0.82"}


def test_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.header("tt", 25, {"vdd": 1.8})


# NGSPICE RUN
# This test starts ngspice (about 10 s, most of it loading the models), as does the schematic
# test of test_margin.py. An operating point with the input held at the committed switching
# point must put the output near VDD/2.

def test_ngspice_nti_switching_point_second_simulation(tmp_path):
    tt = levels.corner("tt")
    vsw = tt.nti_vsw[25]
    params = {"vdd": tt.vdd, "vmid": vsw, **levels.literals()["nti"].params()}
    figures = spice.run(levels.BENCHES / "nti.sp", tmp_path / "run", spice.header("tt", 25, params),
                        expect=["vsw", "vout_mid"], timeout=120)
    assert figures["vsw"] == pytest.approx(vsw, abs=0.0005)
    assert figures["vout_mid"] == pytest.approx(tt.vdd / 2, abs=0.1)
