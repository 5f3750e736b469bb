import subprocess
from pathlib import Path

import pytest

from axtern import levels, margin, spice

ROOT = Path(__file__).resolve().parents[1]


def test_nti_figures_against_hand_calculation():
    result = margin.figures(0.537, vmid=0.6985, vdd=1.6)
    assert result["vsw_mv"] == pytest.approx(537.0)
    assert result["margin_mv"] == pytest.approx(698.5 - 537.0 - 160.0)
    assert result["low_margin_mv"] == pytest.approx(537.0 - 160.0)


def test_low_margin_just_past_the_row():
    assert margin.figures(0.1799, 0.8, 1.6)["low_margin_mv"] == pytest.approx(19.9)
    assert margin.figures(0.1801, 0.8, 1.6)["low_margin_mv"] == pytest.approx(20.1)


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
