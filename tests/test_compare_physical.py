import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("physical", ROOT / "benches" / "compare" / "physical.py")
physical = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(physical)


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
