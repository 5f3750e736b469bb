import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cyc1_edges", ROOT / "benches" / "cyc1" / "edges.py")
edges = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edges)


def measures(text):
    return [line for line in text.splitlines() if line.startswith("meas tran arrive")]


def test_each_edge_is_timed_into_the_band_from_its_own_side():
    # VDD 1.8 and VMID 0.8: a fall to VMID enters at 0.98, a fall to 0 at 0.18, a rise to VDD at 1.62
    lines = measures(edges.deck(1.8, 0.8))
    assert [float(line.split("=")[1].split()[0]) for line in lines] == pytest.approx([0.98, 0.98, 0.18, 1.62])
    assert all("cross=last" in line for line in lines)


def test_every_step_moves_its_output():
    for _, before, after, _, start, level in edges.STEPS:
        assert before != after and start != level


def test_missing_extraction_fails_before_writing(tmp_path, monkeypatch):
    monkeypatch.setattr(edges, "EXTRACTED", tmp_path / "none")
    monkeypatch.setattr(edges, "BUILD", tmp_path / "build")
    with pytest.raises(SystemExit, match="axt_cyc1_1.spice is missing"):
        edges.run("tt")
    assert not (tmp_path / "build").exists()
