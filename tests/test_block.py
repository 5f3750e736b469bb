import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from axtern import block, cells

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "block"
FINAL_ODB = ROOT / block.FINAL_ODB


def openroad_env(plant="none"):
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    assert shutil.which("openroad"), "openroad is not on PATH"
    return {**os.environ, "AXT_ROOT": str(ROOT), "AXT_PLANT": plant}


def run_tcl(tmp_path, lines, plant="none"):
    script = tmp_path / "case.tcl"
    script.write_text("\n".join(lines) + "\n")
    return subprocess.run(
        ["openroad", "-no_init", "-exit", str(script)],
        cwd=ROOT, env=openroad_env(plant), capture_output=True, text=True, timeout=300,
    )


def plant(tmp_path, mode):
    assert FINAL_ODB.is_file(), f"{FINAL_ODB} is missing: run make block before make test"
    target = tmp_path / f"{mode}.odb"
    run = subprocess.run(
        ["openroad", "-python", "-exit", str(CASES / "plant.py"), str(FINAL_ODB), str(target), mode],
        cwd=tmp_path, env=openroad_env(), capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return target


FLOORPLAN = f"source {CASES / 'floorplan.tcl'}"
VMID = f"source {ROOT / 'block' / 'vmid.tcl'}"
FILLED = "axt_strap::check_rows 1"


# MASTERS AND VMID OF THE ROUTED BLOCK

def test_routed_block_holds_only_axtern_cells():
    routed = block.read_block(FINAL_ODB)
    assert "instances, all axtern" in block.check_masters(routed.masters)
    assert routed.masters["axt_tap_1"] >= 1
    assert block.check_vmid(routed).startswith("VMID: every cell")
    assert block.check_nets(routed) == "signal nets: all dont_touch"


def test_routed_block_command(capsys):
    assert block.main(["check", str(FINAL_ODB)]) == 0
    assert "VMID: every cell on the net" in capsys.readouterr().out


@pytest.mark.parametrize("mode, message", [
    ("kit_cell", "kit masters in the block: sky130_fd_sc_hd__fill_1"),
    ("no_taps", "no axt_tap_1"),
    ("vmid_pin_removed", "no VMID pin"),
    ("vmid_open", "1 VMID pins are not on the VMID net: u_nti_a0"),
    ("net_touchable", "1 signal nets are not dont_touch: a2"),
])
def test_planted_block_fails(tmp_path, capsys, mode, message):
    assert block.main(["check", str(plant(tmp_path, mode))]) == 1
    assert message in capsys.readouterr().err


def test_missing_database_fails(tmp_path, capsys):
    assert block.main(["check", str(tmp_path / "absent.odb")]) == 1
    assert "no database" in capsys.readouterr().err


def test_garbled_database_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.odb"
    garbled.write_text("not a database\n")
    assert block.main(["check", str(garbled)]) == 1
    assert "could not read" in capsys.readouterr().err


@pytest.mark.parametrize("pin, message", [
    ({"net": "VDD", "type": "POWER", "shapes": 1}, "not a placed power pin"),
    ({"net": "VMID", "type": "SIGNAL", "shapes": 1}, "not a placed power pin"),
    ({"net": "VMID", "type": "POWER", "shapes": 0}, "not a placed power pin"),
])
def test_vmid_pin_refused(pin, message):
    with pytest.raises(block.BlockError, match=message):
        block.check_vmid(block.Block(Counter({"axt_tap_1": 1}), [], pin))


def test_one_tap_is_enough():
    assert "2 instances" in block.check_masters(Counter({"axt_tap_1": 1, "axt_nti_1": 1}))


@pytest.mark.parametrize("counts, message", [
    (Counter(), "no instances"),
    (Counter({"axt_nti_1": 3}), "no axt_tap_1"),
    (Counter({"axt_tap_1": 2, "sky130_fd_sc_hd__inv_1": 1}), "kit masters"),
    (Counter({"sky130_fd_sc_hd__inv_1": 1, "axt_tap_1": 2}), "kit masters"),
    (Counter({"axt_tap_1": 2, "other_buf_1": 1}), "not axtern cells"),
])
def test_masters_refused(counts, message):
    with pytest.raises(block.BlockError, match=message):
        block.check_masters(counts)


# VMID STRIPES AND STRAPS

def test_vmid_stripes_on_clean_floorplan(tmp_path):
    run = run_tcl(tmp_path, [
        FLOORPLAN, VMID,
        "set block [ord::get_db_block]",
        "set bterm [$block findBTerm VMID]",
        "puts \"pin [$bterm getSigType] [llength [$bterm getBPins]]\"",
        "puts \"iterms [llength [[$block findNet VMID] getITerms]]\"",
    ])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "vmid: 2 met4 stripes over 17 rows" in run.stdout
    assert "pin POWER 1" in run.stdout
    # 28 taps and the literal
    assert "iterms 29" in run.stdout


def test_vmid_refuses_kit_tap_in_row(tmp_path):
    run = run_tcl(tmp_path, [FLOORPLAN, VMID], plant="kit_tap")
    assert run.returncode != 0
    assert "planted_tap (sky130_fd_sc_hd__tapvpwrvgnd_1) has no full-width VMID strap" in run.stdout + run.stderr


def test_vmid_refuses_cut_row(tmp_path):
    run = run_tcl(tmp_path, [FLOORPLAN, VMID], plant="cut_row")
    assert run.returncode != 0
    assert "cut into 2 pieces" in run.stdout + run.stderr


def test_unfilled_rows_refused(tmp_path):
    run = run_tcl(tmp_path, [FLOORPLAN, VMID, FILLED])
    assert run.returncode != 0
    assert "has no cell from" in run.stdout + run.stderr


def test_axtern_fill_closes_every_strap(tmp_path):
    run = run_tcl(tmp_path, [FLOORPLAN, VMID, "filler_placement {axt_fill_1 axt_fill_2}", FILLED])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "straps: 17 rows, every strap whole" in run.stdout


def test_kit_fill_cuts_the_strap(tmp_path):
    run = run_tcl(tmp_path, [FLOORPLAN, VMID, "filler_placement {sky130_fd_sc_hd__fill_1}", FILLED])
    assert run.returncode != 0
    assert "(sky130_fd_sc_hd__fill_1) has no full-width VMID strap" in run.stdout + run.stderr


# MAKE BLOCK

# The case runs on a copy of the Makefile, with the layouts and the venv marked old (make -o), so that
# a checkout whose sources are newer than build/ does not rerun Magic or delete build/lef.
def test_make_block_refuses_missing_liberty(tmp_path):
    copy = tmp_path / "repository"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "axtern", copy / "axtern", ignore=shutil.ignore_patterns("__pycache__"))
    definitions = [path.relative_to(ROOT) for path in (ROOT / "cells").glob("*/*.toml")]
    for path in ("signoff/axtern.toml", "tech/levels.toml", *definitions):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    kept = ["build/venv/installed.stamp"] + [f"build/gds/{name}.gds" for name in cells.library_cells()]
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    run = subprocess.run(
        ["make", "block", *(f"--old-file={path}" for path in kept), f"BLOCK_LIB={tmp_path / 'absent.lib'}",
         f"BLOCK_WORK={tmp_path / 'block'}"],
        cwd=copy, env={**environment, "FLOW_HOME": ""}, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode != 0
    assert "absent.lib is missing" in run.stderr
    assert not (tmp_path / "block").exists()
    assert sorted(path.name for path in copy.iterdir()) == ["Makefile", "axtern", "cells", "signoff", "tech"]


def test_vmid_refuses_block_without_supply_stripes(tmp_path):
    run = run_tcl(tmp_path, [FLOORPLAN, VMID], plant="no_grid")
    assert run.returncode != 0
    assert "no room between the met4 supply stripes" in run.stdout + run.stderr
