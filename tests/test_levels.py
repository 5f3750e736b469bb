import tomllib
from pathlib import Path

import pytest

from axtern import levels, spice
from axtern.levels import Candidate, Device, LevelsError, MarginError

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "levels" / "good.toml"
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
])
def test_reader_refuses_garbled_device(tmp_path, old, new, message):
    path = tmp_path / "levels.toml"
    path.write_text(GOOD.read_text().replace(old, new))
    for reader in (levels.read, levels.literals):
        with pytest.raises(LevelsError, match=message):
            reader(path)


def test_committed_levels_describe_their_candidates():
    swept = {c.name: c for c in levels.CANDIDATES}
    for literal, chosen in levels.literals().items():
        assert chosen == swept[chosen.name]
        assert chosen.literal == literal


# VMID AND MARGINS

def test_central_margin_just_over_limit():
    placement = levels.place_vmid(1.8, [0.6399], [1.0401])
    assert placement.vmid == 0.84
    assert placement.nti_margin_mv == pytest.approx(20.1)
    assert placement.pti_margin_mv == pytest.approx(20.1)


def test_central_margin_just_under_limit():
    with pytest.raises(MarginError, match="nti_margin_mv 19.9 mV, pti_margin_mv 19.9 mV"):
        levels.place_vmid(1.8, [0.6401], [1.0399])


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


def test_literals_in_wrong_order_refused():
    with pytest.raises(MarginError):
        levels.place_vmid(1.8, [1.05], [0.65])


def test_no_switching_points_refused():
    with pytest.raises(LevelsError):
        levels.place_vmid(1.8, [], [1.05])


def test_margin_against_hand_calculation():
    placement = levels.place_vmid(1.8, [0.5848, 0.5688, 0.5646], [1.0549, 1.1707, 1.1991])
    assert placement.nti_margin_mv == pytest.approx(((0.5848 + 1.0549) / 2 - 0.5848 - 0.18) * 1000, abs=0.06)
    assert placement.pti_margin_mv == pytest.approx((1.0549 - (0.5848 + 1.0549) / 2 - 0.18) * 1000, abs=0.06)
    assert placement.nti_low_margin_mv == pytest.approx((0.5646 - 0.18) * 1000)
    assert placement.pti_high_margin_mv == pytest.approx((1.62 - 1.1991) * 1000)


def test_slow_corner_of_the_sweep_refused():
    with pytest.raises(MarginError, match="pti_margin_mv -2.1 mV"):
        levels.place_vmid(1.6, [0.5369, 0.5311, 0.5287], [0.8527, 0.9532, 0.9786])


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

@pytest.mark.parametrize("device", [
    Device(levels.NFET, 0.41, 0.35),
    Device(levels.NFET, 0.42, 0.355),
    Device(levels.NFET, 0.42, 0.14),
    Device(levels.PFET_HVT, 0.42, 0.5),
    Device(levels.PFET_HVT, 0.42, 0.51),
])
def test_size_refused(device):
    with pytest.raises(LevelsError):
        levels.check_size(device)


def test_size_accepted():
    levels.check_size(Device(levels.PFET_HVT, 0.42, 0.52))
    levels.check_size(Device(levels.PFET_HVT, 0.42, 2.0))
    levels.check_size(Device(levels.NFET, 1.0, 0.35))
    levels.check_size(Device(levels.NFET, 0.5, 0.35, fingers=2))


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_fingers_refused(fingers):
    with pytest.raises(LevelsError, match="fingers"):
        levels.check_size(Device(levels.NFET, 0.5, 0.35, fingers=fingers))


def test_fingers_in_sizes_area_and_deck():
    nti = Candidate("nti_x", "nti", Device(levels.PFET_HVT, 0.42, 2.0),
                    Device(levels.NFET, 0.5, 0.35, fingers=2))
    assert nti.sizes() == "P 0.42/2 ; N 0.5/0.35 m=2"
    assert nti.gate_area == pytest.approx(0.42 * 2.0 + 2 * 0.5 * 0.35)
    assert nti.params()["down_m"] == 2 and nti.params()["up_m"] == 1
    assert PTI.sizes() == "P 4/0.15 ; N 2 x 0.42/8"
    assert PTI.gate_area == pytest.approx(4.0 * 0.15 + 2 * 0.42 * 8.0)


def test_finger_width_decides_small():
    assert _nti("nti_fingers", 0.6, fingers=2).small
    assert not _nti("nti_wide", 1.2).small


@pytest.mark.parametrize("deck", ["nti.sp", "pti.sp"])
def test_decks_read_every_size(deck):
    text = (levels.BENCHES / deck).read_text()
    for name in PTI.params():
        assert f"{{{name}}}" in text
    assert text.count("m={up_m}") == 1
    assert text.count("m={down_m}") == levels.STACK[deck[:3]]


def _switching(points):
    return {(name, corner.name, t): value
            for name, value in points.items()
            for corner in levels.SWEEP_CORNERS for t in levels.TEMPS}


def _nti(name, down_w, up_l=1.0, fingers=1):
    return Candidate(name, "nti", Device(levels.PFET_HVT, 0.42, up_l),
                     Device(levels.NFET, down_w, 0.35, fingers))


PTI = Candidate("pti_x", "pti", Device(levels.PFET_HVT, 4.0, 0.15), Device(levels.NFET, 0.42, 8.0))


@pytest.mark.parametrize("order", [1, -1])
def test_choose_best_margin(order):
    candidates = [_nti("nti_low", 1.0), _nti("nti_high", 0.42), PTI][::order]
    switching = _switching({"nti_low": 0.55, "nti_high": 0.57, "pti_x": 1.0})
    nti, pti, placements, scores = levels.choose(candidates, switching)
    assert (nti.name, pti.name) == ("nti_low", "pti_x")
    assert scores["nti_high", "pti_x"] < scores["nti_low", "pti_x"]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_near_tie_goes_to_smaller_area(order):
    candidates = [_nti("nti_wide", 1.0), _nti("nti_narrow", 0.42), PTI][::order]
    switching = _switching({"nti_wide": 0.5600, "nti_narrow": 0.5608, "pti_x": 1.0})
    assert levels.choose(candidates, switching)[0].name == "nti_narrow"


def test_choose_skips_large_nti():
    candidates = [_nti("nti_long", 1.0, up_l=3.0), _nti("nti_short", 1.0), PTI]
    switching = _switching({"nti_long": 0.50, "nti_short": 0.55, "pti_x": 1.0})
    assert levels.choose(candidates, switching)[0].name == "nti_short"


def test_table_shows_fingers():
    assert "| nti_g | P 0.42/2 ; N 0.5/0.35 m=2 |" in levels.table()


# SIGN-OFF CORNERS

def test_corner_file(tmp_path):
    out = tmp_path / "corners.toml"
    short = levels.write_corners(out, GOOD)
    text = out.read_text()
    assert text.splitlines()[0].startswith("# Generated by `python -m axtern.levels corners --out ")
    assert short == ["ss"]
    assert '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n' \
           'params = {vmid = 0.84}\n' in text
    data = tomllib.loads(text)
    assert [(c["name"], c["temp"], c["params"]["vmid"]) for c in data["corner"]] == \
           [("tt", 25, 0.84), ("ss", 100, 0.7)]


def test_corner_file_refuses_unknown_and_recorded_corners(tmp_path):
    with pytest.raises(LevelsError, match="unknown corner 'nokit'"):
        levels.write_corners(tmp_path / "corners.toml", GOOD, ["tt", "nokit"])
    with pytest.raises(LevelsError, match="recorded only"):
        levels.write_corners(tmp_path / "corners.toml", GOOD, ["ff"])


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


def test_run_missing_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="did not print vsw_last"):
        _fake_run(tmp_path, monkeypatch, "good.out", expect=["vsw", "vsw_last"])


def test_run_timeout_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="timed out"):
        _fake_run(tmp_path, monkeypatch, "good.out", sleep=20, timeout=0.5)


def test_run_missing_executable_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(levels.BENCHES / "nti.sp", tmp_path / "run", "", ngspice=str(tmp_path / "ngspice"))


def test_header_refuses_unknown_process():
    with pytest.raises(spice.SpiceError, match="unknown process 'nokit'"):
        spice.header("nokit", 25, {"vdd": 1.8})


def test_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.header("tt", 25, {"vdd": 1.8})


# NGSPICE RUN
# The only test that starts ngspice (about 10 s, most of it loading the models). An operating
# point with the input held at the committed switching point must put the output near VDD/2.

def test_ngspice_nti_switching_point_second_simulation(tmp_path):
    tt = levels.corner("tt")
    vsw = tt.nti_vsw[25]
    params = {"vdd": tt.vdd, "vmid": vsw, **levels.literals()["nti"].params()}
    figures = spice.run(levels.BENCHES / "nti.sp", tmp_path / "run", spice.header("tt", 25, params),
                        expect=["vsw", "vout_mid"], timeout=120)
    assert figures["vsw"] == pytest.approx(vsw, abs=0.0005)
    assert figures["vout_mid"] == pytest.approx(tt.vdd / 2, abs=0.1)
