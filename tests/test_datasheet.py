import shutil
from pathlib import Path

import pytest

from axtern import cells, characterise, datasheet, levels, margin, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def needs(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make cells first")
    return path


def nti_log(lines):
    return "\n".join(["Circuit: axtern", *lines, ""])


# STATIC CURRENTS
def test_currents_are_drawn_current_in_state_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(nti_log(["axt_leak 0 -1e-12 0 0", "axt_leak 1 -3.6e-08 2e-09 0", "axt_leak 2 -5e-12 0 0"]))
    rows = datasheet.static_currents(characterise.cell_model("axt_nti_1"), log)
    assert [state for state, _, _ in rows] == [{"A": 0}, {"A": 1}, {"A": 2}]
    assert rows[1][1] == pytest.approx(36.0) and rows[1][2] == pytest.approx(-2.0)


def test_missing_state_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(nti_log(["axt_leak 0 -1e-12 0 0", "axt_leak 2 -5e-12 0 0"]))
    with pytest.raises(datasheet.DatasheetError, match="no operating point for state 1"):
        datasheet.static_currents(characterise.cell_model("axt_nti_1"), log)


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(nti_log(["axt_leak 0 -1e-12 0 0", "axt_leak one -3.6e-08 0 0", "axt_leak 2 -5e-12 0 0"]))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.static_currents(characterise.cell_model("axt_nti_1"), log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run make cells"):
        datasheet.static_currents(characterise.cell_model("axt_nti_1"), tmp_path / "run.log")


# SECOND SIMULATION
# A plain operating point of the extracted NTI with A at VMID, in a deck of its own.
OPERATING_POINT = """axtern NTI at VMID
.include corner.spice
.include cell.spice
vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
va a 0 {vmid}
xdut a 0 vmid 0 vpwr vpwr y axt_nti_1
.control
op
let drawn = -i(vpwr)
print drawn
.endc
.end
"""


def test_nti_current_at_vmid_agrees_with_an_operating_point(tmp_path):
    corner = levels.corner("tt")
    netlist = needs(BUILD / "extracted" / "axt_nti_1.spice")
    log = needs(BUILD / "char" / "runs" / "axt_nti_1.tt" / spice.LOG_NAME)
    rows = datasheet.static_currents(characterise.cell_model("axt_nti_1"), log)
    (tmp_path / "cell.spice").write_text(netlist.read_text())
    deck = tmp_path / "op.sp"
    deck.write_text(OPERATING_POINT)
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    drawn_na = spice.run(deck, tmp_path, header, expect=("drawn",))["drawn"] * 1e9
    assert 20 < drawn_na < 60
    assert rows[1][1] == pytest.approx(drawn_na, rel=0.02)


def test_transfer_sweep_switches_where_the_margin_bench_does(tmp_path):
    corner = levels.corner("tt")
    netlist = needs(BUILD / "extracted" / "axt_nti_1.spice")
    vmid, vsw, points = datasheet.sweep("axt_nti_1", netlist, "tt", tmp_path / "sweep")
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    reference = margin.switching_margins("axt_nti_1", netlist.read_text(), header, tmp_path, corner.vdd, vmid)
    assert vsw * 1000 == pytest.approx(reference["vsw_mv"], abs=2 * datasheet.SWEEP_STEP * corner.vdd * 1000)
    assert points[0][1] > 0.9 * corner.vdd and points[-1][1] < 0.1 * corner.vdd


def test_short_sweep_fails(tmp_path):
    sweep = tmp_path / "transfer.txt"
    sweep.write_text(" 0.0 1.8\n")
    with pytest.raises(datasheet.DatasheetError, match="1 points"):
        datasheet.read_sweep(sweep, 1.8)
    sweep.write_text(" 0.0 1.8\n 0.5 nan-ish\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable sweep line"):
        datasheet.read_sweep(sweep, 1.8)


# PICTURES
def test_both_corners_are_marked_in_either_order():
    tt = (0.80, 0.58, [(0.0, 1.8), (0.9, 0.9), (1.8, 0.0)])
    ss = (0.74, 0.53, [(0.0, 1.6), (0.8, 0.8), (1.6, 0.0)])
    for curves in ({"tt": tt, "ss": ss}, {"ss": ss, "tt": tt}):
        text = datasheet.transfer_svg("axt_nti_1", curves)
        assert "tt: VMID 0.800 V, switches at 0.580 V" in text
        assert "ss: VMID 0.740 V, switches at 0.530 V" in text
        assert text.count("<circle") == 2 and text.count("stroke-dasharray") == 2


# PAGES
def test_every_committed_page_lists_its_cell():
    index = (ROOT / "doc" / "cells" / "index.md").read_text()
    for cell in cells.library_cells():
        assert f"[{cell}]({cell}.md)" in index
        assert (ROOT / "doc" / "cells" / f"{cell}.md").read_text().splitlines()[1] == f"# {cell}"


def test_nti_page_holds_its_level_one_current():
    page = (ROOT / "doc" / "cells" / "axt_nti_1.md").read_text()
    row = next(line for line in page.splitlines() if line.startswith("| A=1 |"))
    assert 30 < float(row.split("|")[2]) < 45


def test_cell_added_without_a_lef_fails_and_writes_nothing(tmp_path, capsys):
    root = tmp_path / "tree"
    for folder in ("lef", "lib", "cells"):
        shutil.copytree(ROOT / folder, root / folder)
    # The name sorts first, so that the cell is reached before any build output is read.
    (root / "cells" / "axt_aaa_1").mkdir()
    (root / "cells" / "axt_aaa_1" / "axt_aaa_1.toml").write_text('kind = "fill"\ndescription = "A new fill."\n')
    out = tmp_path / "sheets"
    code = datasheet.main(["--out", str(out), "--root", str(root)])
    error = capsys.readouterr().err
    assert code == 1 and "axt_aaa_1" in error and len(error.strip().splitlines()) == 1
    assert not out.exists()


def test_garbled_liberty_fails_and_writes_nothing(tmp_path, capsys):
    root = tmp_path / "tree"
    for folder in ("lef", "cells"):
        shutil.copytree(ROOT / folder, root / folder)
    (root / "lib").mkdir()
    for library in (ROOT / "lib").glob("*.lib"):
        (root / "lib" / library.name).write_text(library.read_text()[:5000])
    out = tmp_path / "sheets"
    code = datasheet.main(["--out", str(out), "--root", str(root)])
    error = capsys.readouterr().err
    assert code == 1 and "axtern__" in error and len(error.strip().splitlines()) == 1
    assert not out.exists()


def test_unknown_corner_fails(tmp_path, capsys):
    out = tmp_path / "sheets"
    assert datasheet.main(["--out", str(out), "--corners", "tt nokit"]) == 1
    assert "nokit" in capsys.readouterr().err and not out.exists()


def test_cell_the_counter_cannot_read_gets_the_reason_on_its_page(monkeypatch, capsys):
    def refuse(path, cell):
        raise datasheet.count.CountError(f"{path}:3: unknown element d1")

    monkeypatch.setattr(datasheet.count, "count_file", refuse)
    libraries = datasheet.liberty_cells(ROOT, ["tt"])
    sheet = datasheet.gather("axt_tap_1", ROOT, ["tt"], libraries, BUILD)
    page = datasheet.page_text(sheet)
    assert "not counted (build/cells/axt_tap_1.spice:3: unknown element d1)" in page
    assert str(ROOT) not in page
    assert "transistors not counted" in capsys.readouterr().err


def test_committed_pictures_stay_small():
    pictures = sorted((ROOT / "doc" / "cells").glob("*.png")) + sorted((ROOT / "doc" / "cells").glob("*.svg"))
    assert pictures
    for picture in pictures:
        assert picture.stat().st_size < 200_000, picture.name
