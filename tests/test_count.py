import os
import subprocess
import sys
from pathlib import Path

import pytest

from axtern import count

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "count"


def run_cli(*arguments, extracted=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if extracted is not None:
        environment["SIGNOFF_NETLIST"] = str(extracted)
    return subprocess.run([sys.executable, "-m", "axtern.count", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_subcircuit_calls_are_followed():
    assert count.count_file(CASES / "subckt_call.spice", "inv") == 2
    assert count.count_file(CASES / "subckt_call.spice", "buf") == 5


def test_kit_diode_is_no_transistor():
    assert count.count_file(CASES / "diode.spice", "clamp") == 1


def test_multiplier_on_device_and_call():
    assert count.count_file(CASES / "multiplier.spice", "inv") == 3
    assert count.count_file(CASES / "multiplier.spice", "pair") == 6


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "parameter"),
    ("unknown_device.spice", "unknown device esd_clamp"),
    ("fraction.spice", "not a whole count"),
    ("no_ends.spice", "no .ends"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(count.CountError, match=message):
        count.count_file(CASES / case, "inv" if case != "unknown_device.spice" else "clamp")


def test_recursive_call_fails():
    text = ".subckt loop a\nx1 a loop\n.ends\n"
    with pytest.raises(count.CountError, match="calls itself"):
        count.count(count.read_netlist(text), "loop")


def test_missing_cell_fails():
    with pytest.raises(count.CountError, match="no subcircuit axt_none"):
        count.count_file(CASES / "subckt_call.spice", "axt_none")


def test_cli_missing_file_fails():
    result = run_cli("axt_and2n_1", "--netlist", str(CASES / "absent.spice"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "does not exist" in result.stderr


@pytest.mark.parametrize("case, value", [("multiplier_nan.spice", "m=nan"), ("multiplier_inf.spice", "m=inf")])
def test_cli_multiplier_that_is_not_a_number_fails(case, value):
    result = run_cli("inv", "--netlist", str(CASES / case))
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == f"axtern.count: inv: {CASES / case}:3: {value} is not a whole count\n"


def test_cli_garbled_fails():
    result = run_cli("inv", "--netlist", str(CASES / "garbled.spice"))
    assert result.returncode == 1
    assert result.stdout == ""


def test_cli_garbled_extraction_fails():
    result = run_cli("inv", "--netlist", str(CASES / "multiplier.spice"), "--signoff",
                     extracted=CASES / "garbled.spice")
    assert result.returncode == 1
    assert result.stdout == ""


def test_cli_outside_signoff_fails():
    result = run_cli("buf", "--netlist", str(CASES / "subckt_call.spice"), "--signoff")
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr


def test_cli_prints_both_figures():
    result = run_cli("inv", "--netlist", str(CASES / "multiplier.spice"), "--signoff",
                     extracted=CASES / "subckt_call.spice")
    assert result.returncode == 0
    assert result.stdout == "transistors = 3\ndrawn_transistors = 2\n"


# HAND COUNT
# axt_and2n_1.sch holds 24 devices: four literals of 2 devices each (na, pa, nbn, pb), where the
# two NTI pull-downs are drawn as two 0.5 um fingers (mult=2), 8 AND pass devices (M9 to M15 and the
# series M23 on pb) and 8 NAND pass devices (M16 to M22 and the series M24 on nbn). That is
# 8 + 2 + 8 + 8 = 26 transistors.
def test_schematic_count_matches_hand_count(tmp_path):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "netlist.sh"), "axt_and2n_1", str(tmp_path)],
                            capture_output=True, text=True, timeout=120,
                            env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert count.count_file(tmp_path / "axt_and2n_1.spice", "axt_and2n_1") == 26
