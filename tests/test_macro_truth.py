from pathlib import Path

import pytest

from axtern import macro_truth, leak

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leak"
VDD, VMID = 1.8, 0.8


def right_figures(lanes, all_runs, table, offset=0.0):
    volts = (0.0, VMID, VDD)
    figures = {}
    for run in all_runs:
        for i in range(lanes):
            expected = table[(run.x(i), run.k)]
            for pin in ("Y", "YN"):
                figures[f"v_{run.name}_{i}_{pin.lower()}"] = volts[expected[pin]] + offset
    return figures


def test_every_lane_sees_every_vector():
    for i in range(8):
        assert {(run.x(i), run.k) for run in macro_truth.runs()} == {(x, k) for x in range(3) for k in range(3)}


def test_reference_is_the_product_mod_3():
    for (x, k), outputs in macro_truth.reference().items():
        assert outputs == {"Y": x * k % 3, "YN": 2 - x * k % 3}


@pytest.mark.parametrize("offset, wrong", [(0.179, 0), (0.181, 18)])
def test_swing_limit(offset, wrong):
    # Every output of 2 lanes over 9 vectors lies the offset below its level.
    all_runs = macro_truth.runs()
    table = macro_truth.reference()
    figures = right_figures(2, all_runs, table, offset=-offset)
    result = macro_truth.judge(figures, 2, VDD, VMID, all_runs, table)
    assert result["vectors_wrong"] == wrong
    assert result["swing_err_pct"] == pytest.approx(offset / VDD * 100)


def test_one_wrong_lane_is_named():
    all_runs = macro_truth.runs()
    table = macro_truth.reference()
    figures = right_figures(4, all_runs, table)
    run = all_runs[4]
    figures[f"v_{run.name}_3_y"] = VMID if table[(run.x(3), run.k)]["Y"] != 1 else 0.0
    result = macro_truth.judge(figures, 4, VDD, VMID, all_runs, table)
    assert result["vectors_wrong"] == 1 and result["lane3_wrong"] == 1 and result["lane0_wrong"] == 0


@pytest.mark.parametrize("errors", [(0.05, 0.10), (0.10, 0.05)])
def test_worst_swing_in_both_orders(errors):
    all_runs = macro_truth.runs()
    table = macro_truth.reference()
    figures = right_figures(2, all_runs, table)
    for lane, error in enumerate(errors):
        run = all_runs[0]
        figures[f"v_{run.name}_{lane}_yn"] -= error
    result = macro_truth.judge(figures, 2, VDD, VMID, all_runs, table)
    assert result["swing_err_pct"] == pytest.approx(0.10 / VDD * 100)


def test_per_lane_nodes():
    ports = ["K", "KN", "X[0]", "X[1]", "XN[0]", "XN[1]", "PARK", "PARKN", "SLEEP", "SLEEPN", "Y[0]", "Y[1]",
             "YN[0]", "YN[1]", "VGND", "VMID", "VPWR"]
    assert leak.port_nodes(ports, per_lane=True)[2:6] == ["x_0", "x_1", "xn_0", "xn_1"]
    assert macro_truth.lane_count(ports) == 2


def test_lanes_with_a_gap_refused():
    with pytest.raises(macro_truth.MacroTruthError, match="no lanes"):
        macro_truth.lane_count(["X[0]", "X[2]"])


def test_missing_macro_fails_in_one_line(tmp_path, capsys):
    assert macro_truth.main([str(tmp_path), "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no macro netlist" in error
