import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("edges_bench", ROOT / "benches" / "edges" / "edges.py")
edges = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edges)

CYC1_PORTS = ["A", "AN", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y", "YN"]


def test_every_change_of_the_cycling_input_moves_both_outputs():
    found = edges.steps("axt_cyc1_1")
    assert [(pin, start, end) for pin, start, end, *_ in found] == [
        ("A", 0, 1), ("A", 0, 2), ("A", 1, 0), ("A", 1, 2), ("A", 2, 0), ("A", 2, 1)]
    assert all(len(moves) == 2 for *_, moves, _, _ in found)
    assert all(after["AN"] == 2 - after["A"] for *_, after in found)


def test_each_edge_is_timed_into_the_band_from_its_own_side():
    # VDD 1.8 and VMID 0.8: a fall to VMID enters at 0.98, a rise to it at 0.62, a fall to 0 at 0.18,
    # a rise to VDD at 1.62
    text, rows = edges.deck("axt_cyc1_1", CYC1_PORTS, 1.8, 0.8)
    edge = {line.split()[2]: float(line.split("=")[1].split()[0])
            for line in text.splitlines() if line.startswith("meas tran arrive")}
    expected = {"Y 2->1": 0.98, "Y 0->1": 0.62, "Y 1->0": 0.18, "YN 1->2": 1.62}
    for label, name, _ in rows:
        for start, value in expected.items():
            if label.startswith(start):
                assert edge[name] == pytest.approx(value), label


def test_wells_follow_their_rails():
    text, _ = edges.deck("axt_cyc1_1", CYC1_PORTS, 1.8, 0.8)
    line = next(line for line in text.splitlines() if line.startswith("x0 "))
    assert line.split()[1:10] == ["a0", "an0", "VGND", "VMID", "VGND", "VPWR", "VPWR", "y0", "yn0"]


def test_missing_extraction_fails_before_writing(tmp_path, monkeypatch):
    monkeypatch.setattr(edges, "EXTRACTED", tmp_path / "none")
    monkeypatch.setattr(edges, "BUILD", tmp_path / "build")
    with pytest.raises(edges.EdgeError, match="axt_cyc1_1.spice is missing"):
        edges.run("axt_cyc1_1", "tt")
    assert not (tmp_path / "build").exists()


def test_unknown_cell_fails(capsys):
    assert edges.main(["axt_nokit_1"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("edges.py: unknown cell 'axt_nokit_1'") and err.count("\n") == 1
