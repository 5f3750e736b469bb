import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from axtern import lane

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "block" / "lane.v"


def nets_of(placed, master, pin):
    return [dict(instance.pins)[pin] for instance in placed if instance.master == master]


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "axtern.lane", *arguments], capture_output=True, text=True,
                          cwd=ROOT)


# STRUCTURE

def test_default_lanes():
    placed = lane.instances(8, 2, 4)
    masters = Counter(instance.master for instance in placed)
    assert masters == {"axt_park_1": 9, "axt_mul3_1": 8, "axt_spare_1": 2, "axt_decapm_4": 4, "axt_ant_1": 2}
    assert len({instance.name for instance in placed}) == len(placed)


def test_every_raw_input_is_parked_before_mul3():
    placed = lane.instances(8, 2, 4)
    raw = {"K", "KN"} | {f"{rail}[{k}]" for rail in ("X", "XN") for k in range(8)}
    parked = set(nets_of(placed, "axt_park_1", "Y")) | set(nets_of(placed, "axt_park_1", "YN"))
    for pin in ("A", "AN", "B", "BN"):
        nets = nets_of(placed, "axt_mul3_1", pin)
        assert not raw & set(nets)
        assert set(nets) <= parked
    assert set(nets_of(placed, "axt_park_1", "A")) | set(nets_of(placed, "axt_park_1", "AN")) == raw


def test_k_is_shared_on_the_literal_side_and_x_is_passed():
    placed = lane.instances(8, 2, 4)
    assert set(nets_of(placed, "axt_mul3_1", "B")) == {"k_parked"}
    assert set(nets_of(placed, "axt_mul3_1", "BN")) == {"kn_parked"}
    assert nets_of(placed, "axt_mul3_1", "A") == [f"x_parked[{k}]" for k in range(8)]


def test_park_level_and_sleep_are_ports_on_every_park_cell():
    placed = lane.instances(3, 0, 0)
    for pin, net in (("P", "PARK"), ("PN", "PARKN"), ("SLEEP", "SLEEP"), ("SLEEPN", "SLEEPN")):
        assert set(nets_of(placed, "axt_park_1", pin)) == {net}
    text = lane.netlist(3, 0, 0)
    assert "module axt_block (K, KN, X, XN, PARK, PARKN, SLEEP, SLEEPN, Y, YN);" in text


def test_committed_netlist_is_the_generated_one():
    assert COMMITTED.read_text() == lane.netlist(8, 2, 4, tie_park=lane.DEFAULT_PARK)


# LIMITS

@pytest.mark.parametrize("lanes, spares, decaps", [(1, 0, 0), (lane.MAX_LANES, lane.MAX_SPARES, lane.MAX_DECAPS)])
def test_counts_at_the_limits(lanes, spares, decaps):
    placed = lane.instances(lanes, spares, decaps)
    assert len(nets_of(placed, "axt_mul3_1", "Y")) == lanes


@pytest.mark.parametrize("lanes, spares, decaps", [
    (0, 2, 4), (lane.MAX_LANES + 1, 2, 4), (8, -1, 4), (8, lane.MAX_SPARES + 1, 4), (8, 2, -1),
    (8, 2, lane.MAX_DECAPS + 1), (True, 2, 4), (8.0, 2, 4), ("8", 2, 4),
])
def test_counts_past_the_limits_are_refused(lanes, spares, decaps):
    with pytest.raises(lane.LaneError, match="must be a whole number"):
        lane.netlist(lanes, spares, decaps)


# MODEL PORTS

@pytest.mark.parametrize("master", sorted(lane.PINS))
def test_pins_match_the_models(master):
    if not (lane.CELLS / master / f"{master}.v").is_file():
        pytest.xfail(f"{master} is drawn on another branch and has no model here yet")
    lane.check_pins(master)


def test_model_with_other_ports_is_refused(tmp_path):
    (tmp_path / "axt_park_1").mkdir()
    (tmp_path / "axt_park_1" / "axt_park_1.v").write_text(
        "module axt_park_1 (A, AN, P, PN, SLEEP, Y, YN);\nendmodule\n")
    with pytest.raises(lane.LaneError, match="the model has ports"):
        lane.check_pins("axt_park_1", tmp_path)


def test_missing_or_garbled_model_is_refused(tmp_path):
    with pytest.raises(lane.LaneError, match="no Verilog model"):
        lane.model_ports("axt_park_1", tmp_path)
    (tmp_path / "axt_park_1").mkdir()
    (tmp_path / "axt_park_1" / "axt_park_1.v").write_text("module axt_other (A, Y);\nendmodule\n")
    with pytest.raises(lane.LaneError, match="has no module axt_park_1"):
        lane.model_ports("axt_park_1", tmp_path)


# COMMAND

def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "lane.v"
    result = run_cli("--lanes", "2", "--spares", "1", "--decaps", "0", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == lane.netlist(2, 1, 0)
    assert "pins checked against the models of" in result.stdout


@pytest.mark.parametrize("arguments", [["--lanes", "0"], ["--spares", "-3"]])
def test_command_refuses_bad_counts(arguments, tmp_path):
    out = tmp_path / "lane.v"
    result = run_cli(*arguments, "--out", str(out))
    assert result.returncode == 1
    assert result.stderr.startswith("axtern.lane: ") and len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_command_refuses_garbled_count(tmp_path):
    out = tmp_path / "lane.v"
    result = run_cli("--lanes", "eight", "--out", str(out))
    assert result.returncode != 0
    assert not out.exists()


# PARK LEVEL TIE

@pytest.mark.parametrize("level, ties", [
    (0, {("axt_conb_1", "LO"): "PARK", ("axt_conb_1", "HI"): "PARKN"}),
    (2, {("axt_conb_1", "HI"): "PARK", ("axt_conb_1", "LO"): "PARKN"}),
    (1, {("axt_tiem_1", "TM"): "PARKN"}),
])
def test_block_top_ties_the_park_level(level, ties):
    placed = lane.instances(2, 0, 0, tie_park=level)
    for (master, pin), net in ties.items():
        assert nets_of(placed, master, pin)[-1] == net
    text = lane.netlist(2, 0, 0, tie_park=level)
    assert "module axt_block (K, KN, X, XN, SLEEP, SLEEPN, Y, YN);" in text
    assert "wire PARK, PARKN, k_parked, kn_parked;" in text


def test_level_1_ties_both_rails_to_vmid():
    placed = lane.instances(1, 0, 0, tie_park=1)
    assert nets_of(placed, "axt_tiem_1", "TM") == ["PARK", "PARKN"]


def test_unknown_park_level_refused():
    with pytest.raises(lane.LaneError, match="park level must be 0, 1 or 2, not 3"):
        lane.instances(1, 0, 0, tie_park=3)


def test_default_park_is_a_level():
    assert lane.DEFAULT_PARK in (0, 1, 2)


def test_spare_outputs_stay_open():
    placed = lane.instances(1, 2, 0)
    spares = [instance for instance in placed if instance.master == "axt_spare_1"]
    assert [dict(instance.pins) for instance in spares] == [dict.fromkeys(("NY", "PY", "Y", "YN"))] * 2
    assert "axt_spare_1 u_spare1 (.NY(), .PY(), .Y(), .YN());" in lane.netlist(1, 2, 0)
