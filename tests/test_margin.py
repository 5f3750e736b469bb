import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from axtern import levels, margin, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "margin"


def test_nti_figures_against_hand_calculation():
    result = margin.figures(0.537, vmid=0.6985, vdd=1.6)
    assert result["vsw_mv"] == pytest.approx(537.0)
    assert result["margin_mv"] == pytest.approx(698.5 - 537.0 - 160.0)
    assert result["low_margin_mv"] == pytest.approx(537.0 - 160.0)


def test_low_margin_just_past_the_row():
    config = tomllib.loads((ROOT / "signoff" / "axtern.toml").read_text())
    row = next(row for row in config["spec"] if row["figure"] == "margin_nti.low_margin_mv")
    assert row["min"] == levels.LIMIT_MV
    ss = levels.corner("ss")
    edge = levels.DEVIATION * ss.vdd + levels.LIMIT_MV / 1000
    below = margin.figures(edge - 0.0001, ss.vmid, ss.vdd)["low_margin_mv"]
    above = margin.figures(edge + 0.0001, ss.vmid, ss.vdd)["low_margin_mv"]
    assert below == pytest.approx(levels.LIMIT_MV - 0.1) and below < row["min"]
    assert above == pytest.approx(levels.LIMIT_MV + 0.1) and above > row["min"]


def test_pti_figures_against_hand_calculation():
    result = margin.figures(1.078, vmid=0.7369, vdd=1.6, literal="pti")
    assert result == {"vsw_mv": pytest.approx(1078.0),
                      "margin_mv": pytest.approx(1078.0 - 736.9 - 160.0),
                      "high_margin_mv": pytest.approx(1440.0 - 1078.0)}


def test_high_margin_just_past_the_row():
    config = tomllib.loads((ROOT / "signoff" / "axtern.toml").read_text())
    row = next(row for row in config["spec"] if row["figure"] == "margin_pti.high_margin_mv")
    assert row["name"] == "pti_high_margin_mv"
    assert row["min"] == levels.LIMIT_MV
    assert row["at"] == {"temp": list(levels.TEMPS)}
    ss = levels.corner("ss")
    edge = (1 - levels.DEVIATION) * ss.vdd - levels.LIMIT_MV / 1000
    below = margin.figures(edge + 0.0001, ss.vmid, ss.vdd, "pti")["high_margin_mv"]
    above = margin.figures(edge - 0.0001, ss.vmid, ss.vdd, "pti")["high_margin_mv"]
    assert below == pytest.approx(levels.LIMIT_MV - 0.1) and below < row["min"]
    assert above == pytest.approx(levels.LIMIT_MV + 0.1) and above > row["min"]


def test_unknown_literal():
    with pytest.raises(margin.MarginBenchError, match="unknown literal 'xti'"):
        margin.figures(1.0, 0.8, 1.8, "xti")


@pytest.mark.parametrize("first, last", [(0.53, 0.60), (0.60, 0.53)])
def test_two_crossings_refused(first, last):
    with pytest.raises(levels.LevelsError, match="crosses VDD/2"):
        levels.switching_point(first, last, "axt_nti_1")


def test_unknown_cell(tmp_path):
    with pytest.raises(margin.MarginBenchError, match="not a literal cell"):
        margin.measure("axt_tap_1", tmp_path / "a", tmp_path / "b", tmp_path, 1.6, 0.7)


def test_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(margin.MarginBenchError, match="does not exist"):
        margin.measure("axt_nti_1", tmp_path / "absent.spice", header, tmp_path, 1.6, 0.7)


def test_run_folder_that_is_a_file(tmp_path):
    folder = tmp_path / "run"
    folder.write_text("")
    with pytest.raises(margin.MarginBenchError, match="run is not a folder"):
        margin.measure("axt_nti_1", CASES / "axt_nti_1.spice", CASES / "header_tt.spice", folder, 1.8, 0.8199)
    assert sorted(tmp_path.iterdir()) == [folder]


def test_outside_signoff_fails(monkeypatch, capsys):
    for key in margin.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    assert margin.main(["axt_nti_1", "--signoff"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_garbled_supply(monkeypatch, tmp_path):
    for key in margin.SIGNOFF_KEYS:
        monkeypatch.setenv(key, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.6V")
    with pytest.raises(margin.MarginBenchError, match="unreadable supply"):
        margin.signoff_environment()


# BENCH AS SIGN-OFF RUNS IT
# spice.run is replaced by a fixed switching point of 584.8 mV, so these tests start no ngspice.

def _bench(monkeypatch, tmp_path, capsys, cell="axt_nti_1", vsw=0.5848, **settings):
    calls = []

    def run(deck, folder, corner, expect=(), ngspice="ngspice"):
        calls.append((folder, corner))
        return {"vsw": vsw, "vsw_last": vsw}

    monkeypatch.setattr(margin.spice, "run", run)
    folder = tmp_path / "signoff"
    folder.mkdir()
    environment = {"SIGNOFF_NETLIST": str(CASES / f"{cell}.spice"),
                   "SIGNOFF_HEADER": str(CASES / "header_tt.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_VMID": "0.8199"}
    for key, value in (environment | settings).items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)
    status = margin.main([cell, "--signoff"])
    out, err = capsys.readouterr()
    return status, out, err, folder, calls


def test_bench_prints_margins(monkeypatch, tmp_path, capsys):
    status, out, err, folder, calls = _bench(monkeypatch, tmp_path, capsys)
    assert (status, err) == (0, "")
    assert out == "vsw_mv = 584.80\nmargin_mv = 55.10\nlow_margin_mv = 404.80\n"
    assert calls == [(folder / "margin_axt_nti_1", (CASES / "header_tt.spice").read_text())]
    assert (folder / "margin_axt_nti_1" / "cell.spice").read_text() == \
        (CASES / "axt_nti_1.spice").read_text()


def test_pti_bench_prints_margins(monkeypatch, tmp_path, capsys):
    status, out, err, folder, calls = _bench(monkeypatch, tmp_path, capsys, cell="axt_pti_1",
                                             vsw=1.1664)
    assert (status, err) == (0, "")
    assert out == "vsw_mv = 1166.40\nmargin_mv = 166.50\nhigh_margin_mv = 453.60\n"
    assert calls == [(folder / "margin_axt_pti_1", (CASES / "header_tt.spice").read_text())]


def test_pti_bench_refuses_the_nti_netlist(monkeypatch, tmp_path, capsys):
    status, out, err, folder, calls = _bench(monkeypatch, tmp_path, capsys, cell="axt_pti_1",
                                             SIGNOFF_NETLIST=str(CASES / "axt_nti_1.spice"))
    assert (status, out, calls) == (1, "", [])
    assert err == f"axtern.margin: axt_pti_1: {CASES / 'axt_nti_1.spice'} holds no .subckt axt_pti_1\n"


def test_bench_takes_vmid_from_signoff(monkeypatch, tmp_path, capsys):
    status, out, err, folder, calls = _bench(
        monkeypatch, tmp_path, capsys, SIGNOFF_VMID="0.72",
        SIGNOFF_HEADER=str(CASES / "header_tt_vmid_0v72.spice"))
    assert (status, err) == (0, "")
    assert "margin_mv = -44.80\n" in out


def test_bench_accepts_vmid_within_the_tolerance(monkeypatch, tmp_path, capsys):
    status, out, err, folder, calls = _bench(monkeypatch, tmp_path, capsys, SIGNOFF_VMID="0.81999")
    assert (status, err) == (0, "")
    assert "margin_mv = 55.19\n" in out


@pytest.mark.parametrize("settings, message", [
    ({"SIGNOFF_VDD": "nan"}, "VDD = nan V is not a finite number"),
    ({"SIGNOFF_VMID": "inf"}, "VMID = inf V is not a finite number"),
    ({"SIGNOFF_VDD": "-1.8"}, "VDD = -1.8 V is not a positive supply"),
    ({"SIGNOFF_VMID": "1.9"}, "VMID = 1.9 V does not lie between 0 and VDD = 1.8 V"),
    ({"SIGNOFF_VMID": None}, "not run by signoff: SIGNOFF_VMID not set"),
    ({"SIGNOFF_VDD": "1.6"}, "VDD = 1.6 V from signoff, but"),
    ({"SIGNOFF_VMID": "0.82001"}, "VMID = 0.82001 V from signoff, but"),
    ({"SIGNOFF_VMID": "0.81979"}, "VMID = 0.81979 V from signoff, but"),
    ({"SIGNOFF_HEADER": str(CASES / "header_no_vmid.spice")}, "header_no_vmid.spice has no .param vmid"),
    ({"SIGNOFF_HEADER": str(CASES / "binary.spice")}, "binary.spice is not a text file"),
    ({"SIGNOFF_NETLIST": str(CASES / "binary.spice")}, "binary.spice is not a text file"),
    ({"SIGNOFF_NETLIST": str(CASES / "no_subckt.spice")}, "holds no .subckt axt_nti_1"),
    ({"SIGNOFF_HEADER": str(CASES / "header_vmid_nan.spice")}, ".param vmid = nan is not a finite number"),
    ({"SIGNOFF_NETLIST": str(CASES)}, "cannot be read: Is a directory"),
    ({"SIGNOFF_DIR": str(CASES / "header_tt.spice")}, "header_tt.spice is not a folder"),
])
def test_bench_refuses(monkeypatch, tmp_path, capsys, settings, message):
    status, out, err, folder, calls = _bench(monkeypatch, tmp_path, capsys, **settings)
    assert (status, out, calls) == (1, "", [])
    assert err.startswith("axtern.margin: axt_nti_1: ") and message in err
    assert err.count("\n") == 1
    assert list(folder.iterdir()) == []


def test_bench_as_a_module(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_NETLIST=str(CASES / "axt_nti_1.spice"),
                       SIGNOFF_HEADER=str(CASES / "header_tt.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="nan", SIGNOFF_VMID="0.8199")
    done = subprocess.run([sys.executable, "-m", "axtern.margin", "axt_nti_1", "--signoff"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "axtern.margin: axt_nti_1: VDD = nan V is not a finite number\n"
    assert list(tmp_path.iterdir()) == []


# SECOND SIMULATION
# The cell bench on the schematic netlist must find the switching point that the levels
# study found for the same devices with its own deck.

def test_schematic_switching_point_matches_levels_study(tmp_path):
    subprocess.run([ROOT / "scripts" / "netlist.sh", "axt_nti_1", tmp_path], check=True,
                   capture_output=True)
    tt = levels.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 25, {"vdd": tt.vdd, "vmid": tt.vmid}))
    result = margin.measure("axt_nti_1", tmp_path / "axt_nti_1.spice", header, tmp_path, tt.vdd, tt.vmid)
    assert result["vsw_mv"] == pytest.approx(tt.nti_vsw[25] * 1000, abs=2.0)


def _schematic(cell, folder):
    subprocess.run([ROOT / "scripts" / "netlist.sh", cell, folder], check=True, capture_output=True)
    return folder / f"{cell}.spice"


def test_pti_schematic_switching_point_matches_levels_study(tmp_path):
    netlist = _schematic("axt_pti_1", tmp_path)
    tt = levels.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 25, {"vdd": tt.vdd, "vmid": tt.vmid}))
    result = margin.measure("axt_pti_1", netlist, header, tmp_path, tt.vdd, tt.vmid)
    assert result["vsw_mv"] == pytest.approx(tt.pti_vsw[25] * 1000, abs=2.0)
    assert result["high_margin_mv"] == pytest.approx(
        levels.pti_high_margin_mv(tt.pti_vsw[25], tt.vdd), abs=2.0)


# The cell's gain near its switching point is about 5000 V/V at tt 25 C, so the committed
# switching point, rounded to 0.1 mV, can leave the output anywhere between the rails. Operating
# points 1 mV to each side must put it on the right rail instead, which a swapped edge or a
# wrong scale would not.
OP_STEP_V = 0.001
OP_RAIL_SHARE = 0.1             # of VDD, from the rail


def test_pti_operating_points_around_the_switching_point(tmp_path):
    netlist = _schematic("axt_pti_1", tmp_path / "cell")
    tt = levels.corner("tt")
    vsw = tt.pti_vsw[25]
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist.read_text())
    header = spice.header("tt", 25, {"vdd": tt.vdd, "vmid": tt.vmid, "vsw": vsw, "step": OP_STEP_V})
    result = spice.run(CASES / "pti_op.sp", folder, header,
                       expect=("vout_below", "vout_at", "vout_above"))
    assert result["vout_below"] > (1 - OP_RAIL_SHARE) * tt.vdd
    assert result["vout_above"] < OP_RAIL_SHARE * tt.vdd
    assert result["vout_below"] >= result["vout_at"] >= result["vout_above"]
