import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("compare_bench", ROOT / "benches" / "compare" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases" / "compare"
VDD, VMID = 1.8, 0.8048


def test_committed_netlist_is_two_and_or_cells():
    instances = bench.read_verilog(bench.BINARY_NETLIST)
    assert [cell for cell, _, _ in instances] == ["sky130_fd_sc_hd__a22o_1"] * 2
    assert {pins["X"] for _, _, pins in instances} == {"y_0", "y_1"}


def test_binary_product_by_hand():
    design = bench.Binary()
    for a in range(3):
        for b in range(3):
            out = design.output_volts((a, b), VDD, VMID)
            product = a * b % 3
            assert out == {"y_0": VDD if product == 1 else 0.0, "y_1": VDD if product == 2 else 0.0}
    assert design.input_volts((2, 1), VDD, VMID) == {"a_0": 0.0, "a_1": VDD, "b_0": VDD, "b_1": 0.0}


def test_every_trit_change_once():
    assert len(bench.CHANGES) == 36
    assert len({(c.pin, c.start, c.end, c.side) for c in bench.CHANGES}) == 36


def test_average_by_hand():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert bench.average(times, values, 0.0, 3.0) == pytest.approx(4.0 / 3)
    assert bench.average(times, values, 1.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("delays", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_worst_delay_in_both_orders(delays):
    results = [{"change": change, "delay": delay, "energy": 1e-15, "static": 1e-9}
               for change, delay in zip(bench.CHANGES, delays)]
    summary = bench.summary(results)
    assert summary["worst_delay_ns"] == pytest.approx(0.3)
    assert summary["worst_change"] == bench.CHANGES[delays.index(3e-10)].label


def test_no_output_moved():
    results = [{"change": bench.CHANGES[0], "delay": None, "energy": 0.0, "static": 0.0}]
    with pytest.raises(bench.CompareError, match="no change moved"):
        bench.summary(results)


def test_garbled_connection_refused():
    with pytest.raises(bench.CompareError, match="no net or bit"):
        bench.read_verilog(CASES / "garbled.v")


def test_missing_netlist_fails_in_one_line(tmp_path, capsys):
    assert bench.main(["mul3", "--corner", "tt", "--netlist", str(tmp_path / "absent.spice")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no netlist" in error


PHYSICAL_SPEC = importlib.util.spec_from_file_location("physical", ROOT / "benches" / "compare" / "physical.py")
physical = importlib.util.module_from_spec(PHYSICAL_SPEC)
PHYSICAL_SPEC.loader.exec_module(physical)


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(physical.CompareError, match="unknown corner 'ff'"):
        physical.run("ff", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_kit_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(physical, "BUILD", tmp_path / "build")
    assert physical.main(["tt"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("physical.py: no sky130_fd_sc_hd netlist at") and error.count("\n") == 1
    assert not (tmp_path / "build").exists()


PULLUP_SPEC = importlib.util.spec_from_file_location("pullup", ROOT / "benches" / "conb" / "pullup.py")
pullup = importlib.util.module_from_spec(PULLUP_SPEC)
PULLUP_SPEC.loader.exec_module(pullup)


def test_pullup_study_refuses_an_unknown_point(tmp_path, capsys):
    folder = tmp_path / "run"
    with pytest.raises(pullup.StudyError, match="unknown point 'ff_85'"):
        pullup.run("ff_85", folder)
    assert pullup.main(["ff_85"]) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not folder.exists()
