import os
import re
import subprocess
from pathlib import Path

from axtern import liberty

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "sta.tcl"
LIBS = {"AXT_LIB_TT": ROOT / "lib" / "axtern__tt_025C_1v80.lib",
        "AXT_LIB_SS": ROOT / "lib" / "axtern__ss_100C_1v60.lib"}


def run_sta(tmp_path, **files):
    environment = {**os.environ, **{name: str(path) for name, path in files.items()}}
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                          text=True, env=environment, cwd=tmp_path, timeout=120)


def design(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text("module axt_block (A, Y);\n  input A;\n  output Y;\n"
                       "  axt_nti_1 u_nti (.A(A), .Y(Y));\nendmodule\n")
    spef = tmp_path / "block.spef"
    spef.write_text('*SPEF "IEEE 1481-1998"\n*DESIGN "axt_block"\n*DATE ""\n*VENDOR ""\n*PROGRAM ""\n'
                    '*VERSION ""\n*DESIGN_FLOW ""\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n'
                    '*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n'
                    '*D_NET A 0.002\n*CONN\n*P A I\n*I u_nti:A I\n*CAP\n1 A 0.002\n*RES\n1 A u_nti:A 10\n*END\n\n'
                    '*D_NET Y 0.003\n*CONN\n*P Y O\n*I u_nti:Y O\n*CAP\n1 Y 0.003\n*RES\n1 u_nti:Y Y 10\n*END\n')
    return {"AXT_NETLIST": netlist, "AXT_SPEF": spef, "AXT_SDC": ROOT / "block" / "axt_block.sdc", **LIBS}


def test_reports_the_worst_path_at_both_corners(tmp_path):
    result = run_sta(tmp_path, **design(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("Startpoint: A") == 2
    assert "Corner: tt" in result.stdout and "Corner: ss" in result.stdout


def test_missing_file_stops_the_run(tmp_path):
    files = design(tmp_path)
    files["AXT_SPEF"] = tmp_path / "absent.spef"
    result = run_sta(tmp_path, **files)
    assert result.returncode != 0
    assert "sta.tcl: AXT_SPEF does not name a file" in result.stdout + result.stderr


def test_garbled_spef_stops_the_run(tmp_path):
    files = design(tmp_path)
    files["AXT_SPEF"].write_text("*SPEF nonsense\n*D_NET\n")
    result = run_sta(tmp_path, **files)
    assert result.returncode != 0
    assert "Startpoint" not in result.stdout


# SECOND METHOD
# The worst stage delay that OpenSTA prints is held to a bilinear lookup of the Liberty table by hand,
# which catches a table read with its axes or edges swapped.
def bilinear(index_1, index_2, rows, x, y):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def test_stage_delay_is_the_liberty_lookup(tmp_path):
    files = design(tmp_path)
    files["AXT_SDC"] = tmp_path / "block.sdc"
    files["AXT_SDC"].write_text("create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [all_inputs]\n"
                                "set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition 0.2 [all_inputs]\n"
                                "set_load 0.004 [all_outputs]\n")
    result = run_sta(tmp_path, **files)
    assert result.returncode == 0, result.stdout + result.stderr
    tt = result.stdout.split("AXT_CORNER ss")[0]
    stage = re.search(r"^\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[\d.]+ ([v^]) u_nti/Y \(axt_nti_1\)$", tt, re.MULTILINE)
    assert stage, tt
    cap, delay, edge = float(stage.group(1)), float(stage.group(3)), stage.group(4)
    assert abs(cap - 0.007) < 1e-6             # 3 fF of SPEF and 4 fF of set_load
    library = liberty.parse(LIBS["AXT_LIB_TT"].read_text())
    index_1, index_2, rows = liberty.arcs(library, "axt_nti_1")[("A", "Y")]["cell_fall" if edge == "v" else "cell_rise"]
    assert abs(delay - bilinear(index_1, index_2, rows, 0.2, 0.007)) < 0.002
