import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("by_cell", ROOT / "benches" / "parking" / "by_cell.py")
by_cell = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(by_cell)


def test_parts_count_every_leaf_of_the_macro():
    rows = by_cell.parts(0, 2, 1, lanes=8, spares=2, decaps=4)
    counts = {}
    for _, master, count, _ in rows:
        counts[master] = counts.get(master, 0) + count
    assert counts == {"axt_park_1": 9, "axt_mul3_1": 8, "axt_spare_1": 2, "axt_decapm_4": 4, "axt_ant_1": 2}


def test_parked_cells_see_the_park_level_and_sleep():
    rows = {label: pins for label, _, _, pins in by_cell.parts(2, 1, 0, 8, 2, 4)}
    assert rows["park cell of X"] == {"A": 1, "AN": 1, "P": 2, "PN": 0, "SLEEP": 2, "SLEEPN": 0}
    assert rows["park cell of K"]["A"] == 0 and rows["park cell of K"]["AN"] == 2
    assert rows["mul3 on parked inputs"] == {"A": 2, "AN": 0, "B": 2, "BN": 0}


def test_deck_ties_each_input_to_the_supply_of_its_level():
    rows = [("park cell of X", "axt_park_1", 8, {"A": 1, "AN": 1, "P": 0, "PN": 2, "SLEEP": 2, "SLEEPN": 0})]
    text, expect = by_cell.deck(rows, ["park.spice"])
    instance = next(line for line in text.splitlines() if line.startswith("x0 "))
    assert instance == ("x0 vmid_0 vmid_0 vgnd_0 vpwr_0 vpwr_0 vgnd_0 vgnd_0 vmid_0 vgnd_0 vpwr_0 vpwr_0 "
                        "y_0 yn_0 axt_park_1")
    assert expect == ["i_0_vpwr", "i_0_vmid", "i_0_vgnd"]
    assert "let i_0_vmid = -i(vvmid_0)" in text


def test_missing_leaf_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(by_cell, "BUILD", tmp_path / "build")
    assert by_cell.main(["--park", "0", "--x", "0", "--k", "0", "--leaf", f"axt_mul3_1={tmp_path / 'none'}"]) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not (tmp_path / "build").exists()
