import json

import pytest

from axtern import sizing
from axtern.sizing import SizingError


# MARGINS

def test_margins_against_hand_calculation():
    result = sizing.margins({25: 1.10, 100: 1.15}, vdd=1.6, vmid=0.737)
    assert result["pti_margin_mv"] == pytest.approx(1100 - 737 - 160)
    assert result["pti_high_margin_mv"] == pytest.approx(1440 - 1150)


@pytest.mark.parametrize("vsw", [{25: 1.0, 100: 1.2}, {25: 1.2, 100: 1.0}])
def test_worst_switching_points_in_both_orders(vsw):
    result = sizing.margins(vsw, vdd=1.6, vmid=0.737)
    assert result["pti_margin_mv"] == pytest.approx(1000 - 737 - 160)
    assert result["pti_high_margin_mv"] == pytest.approx(1440 - 1200)


def test_high_margin_just_past_the_limit():
    limit = sizing.LIMIT_MV
    assert sizing.margins({25: 1.4201}, 1.6, 0.737)["pti_high_margin_mv"] < limit
    assert sizing.margins({25: 1.4199}, 1.6, 0.737)["pti_high_margin_mv"] > limit


def test_margin_from_vmid_just_past_the_limit():
    limit = sizing.LIMIT_MV
    assert sizing.margins({25: 0.9169}, 1.6, 0.737)["pti_margin_mv"] < limit
    assert sizing.margins({25: 0.9171}, 1.6, 0.737)["pti_margin_mv"] > limit


def test_no_switching_point_fails():
    with pytest.raises(SizingError, match="no switching point"):
        sizing.margins({}, 1.6, 0.737)


# CANDIDATES

def test_every_candidate_draws():
    for candidate in sizing.CANDIDATES:
        text = candidate.subcircuit()
        assert text.startswith(".subckt dut a vgnd vmid vnb vpb vpwr y\n")
        assert text.count("\nx") == len(sizing.ROLES[candidate.topology])


def test_three_device_form_drives_the_output():
    diode3 = next(c for c in sizing.CANDIDATES if c.name == "diode3")
    assert "xup y a vpwr vpwr" in diode3.subcircuit()
    assert "stage" not in diode3.subcircuit()


def test_wrong_roles_fail():
    broken = sizing.Candidate("broken", "diode3", (("up", sizing._p(1.0)), ("down", sizing._n(0.42))))
    with pytest.raises(SizingError, match="roles"):
        broken.subcircuit()


def test_unknown_candidate_fails(tmp_path):
    with pytest.raises(SizingError, match="unknown candidates nokit"):
        sizing.study(["nokit"], out=tmp_path / "pti.json")


# REPORT

def test_missing_results_fail(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        sizing.table(tmp_path / "pti.json")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "pti.json"
    path.write_text("{\"diode3\": ")
    with pytest.raises(SizingError, match="not valid JSON"):
        sizing.table(path)


def test_table_names_a_failed_run(tmp_path):
    path = tmp_path / "pti.json"
    path.write_text(json.dumps({"starved": {"sizes": "", "dc": {"tt": {"25": {"error": "crosses twice"}}}}}))
    assert "starved gave no DC figures: crosses twice" in sizing.table(path)


# EXTRACTED CELL

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        sizing.extracted(tmp_path / "axt_pti_1.spice")


def test_extracted_table_takes_the_worst_points():
    points = {(process, t): 1.10 for process, _ in sizing.CELL_CORNERS for t in sizing.TEMPS}
    points["ss", 85] = 1.00
    points["ss", 100] = 1.20
    row = next(line for line in sizing.extracted_table(points).splitlines() if line.startswith("| ss"))
    assert "| 240 |" in row
    assert f"{1000 - 737 - 160} at VMID 0.737 V" in row
