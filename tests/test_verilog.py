from pathlib import Path

import pytest

from axtern import tdpl, truth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "truth"


def model(cell):
    return ROOT / "cells" / cell / f"{cell}.v"


@pytest.mark.parametrize("cell", sorted(tdpl.CELLS))
def test_verilog_model_against_the_evaluator(cell, tmp_path):
    if not model(cell).is_file():
        pytest.xfail(f"{cell} has no Verilog model yet")
    table, inputs, outputs = truth.reference(cell)
    levels = truth.run_verilog(cell, model(cell), table, inputs, outputs, tmp_path)
    assert levels == [expected for _, expected in table]


def test_central_cells_have_models():
    assert model("axt_nti_1").is_file() and model("axt_tiem_1").is_file()


def test_wrong_model_differs_from_the_evaluator(tmp_path):
    table, inputs, outputs = truth.reference("axt_nti_1")
    levels = truth.run_verilog("axt_nti_1", CASES / "nti_wrong.v", table, inputs, outputs, tmp_path)
    expected = [expected for _, expected in table]
    assert [a == b for a, b in zip(levels, expected)] == [True, False, True]
