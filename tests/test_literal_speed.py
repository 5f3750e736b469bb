import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("literal_speed", ROOT / "benches" / "literals" / "speed.py")
speed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(speed)

CASE = ROOT / "tests" / "cases" / "literals" / "one_literal.spice"


def by_name(text):
    return {device["name"]: device for device in speed.devices(text)}


def test_drawn_is_unchanged():
    text = CASE.read_text()
    assert by_name(speed.variant_netlist(text, "drawn")) == by_name(text)


def test_buffered_literal_by_hand():
    result = by_name(speed.variant_netlist(CASE.read_text(), "buffered"))
    assert (result["XM1"]["drain"], result["XM2"]["drain"]) == ("w_na", "w_na")
    assert (result["XM3"]["gate"], result["XM4"]["gate"]) == ("w_na", "w_na")
    assert result["XM9"]["gate"] == "na" and result["XM16"]["gate"] == "pa"
    added = [device for name, device in result.items() if name.startswith("XB")]
    assert sorted((device["drain"], device["gate"], device["source"]) for device in added) == [
        ("na", "pa", "VGND"), ("na", "pa", "VPWR")]


def test_short_pull_up_and_four_fingers():
    result = by_name(speed.variant_netlist(CASE.read_text(), "buffered_short"))
    assert result["XM1"]["settings"]["L"] == "1" and result["XM2"]["settings"]["m"] == "4"
    assert result["XM3"]["settings"]["L"] == "0.15"


def test_gate_area_by_hand():
    # 0.42 x 2 + 2 x 0.5 x 0.35 + 0.9 x 0.15 + 0.42 x 0.15 + 0.6 x 0.15 + 0.9 x 0.15
    assert speed.gate_area(CASE.read_text()) == pytest.approx(0.84 + 0.35 + 0.135 + 0.063 + 0.09 + 0.135)


def test_literal_without_an_inverter_refused():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XM4"))
    with pytest.raises(speed.StudyError, match="one inverter for each literal"):
        speed.variant_netlist(text, "buffered")


def test_netlist_without_literals_refused():
    with pytest.raises(speed.StudyError, match="pull-up and a pull-down"):
        speed.variant_netlist(".subckt x A Y\n.ends\n", "buffered")


def test_unknown_variant_refused():
    with pytest.raises(speed.StudyError, match="unknown variant"):
        speed.variant_netlist(CASE.read_text(), "nokit")


def test_missing_netlist_fails_in_one_line(tmp_path, capsys):
    assert speed.main(["axt_mul3_1", "drawn", "--netlist", str(tmp_path / "absent.spice")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no netlist" in error
