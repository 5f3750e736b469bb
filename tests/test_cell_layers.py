import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "scripts" / "cell_layers.py"


def run(*args):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a Python with the klayout module) is not set"
    return subprocess.run([python, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=120)


def rows(text):
    table = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = cells
    return table


def test_fill_1_areas_match_the_template():
    result = run(ROOT / "build/gds/axt_fill_1.gds", "axt_fill_1")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    # two 0.48 um rails and one 0.28 um strap, each 0.46 um long
    assert float(table["met1.drawing"][2]) == pytest.approx(2 * 0.46 * 0.48, abs=1e-4)
    assert float(table["met2.drawing"][2]) == pytest.approx(0.46 * 0.28, abs=1e-4)
    assert table["met2.drawing"][3] == "0.000 1.220 0.460 1.500"
    assert table["met2.label"][4] == "VMID"


def test_missing_cell_fails():
    result = run(ROOT / "build/gds/axt_fill_1.gds", "nocell")
    assert result.returncode == 1
    assert "no cell nocell" in result.stderr
    assert result.stdout == ""


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "axt_fill_1")
    assert result.returncode == 1
    assert "no GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    result = run(garbled, "axt_fill_1")
    assert result.returncode == 1
    assert "unreadable GDS" in result.stderr
