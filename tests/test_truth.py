import subprocess
import tomllib
from pathlib import Path

import pytest

from axtern import levels, margin, spice, truth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "spice" / "fake_ngspice"
NTI_LOG = CASES / "truth" / "nti_tt.out"

VDD = 1.8
VMID = 0.8199
NTI_TABLE = [({"A": a}, {"Y": (2, 0, 0)[a]}) for a in range(3)]
NTI_PORTS = "A VGND VMID VNB VPB VPWR Y"


def run(voltage, start=0, drift_mv=0.0, current=1e-9, pin="Y"):
    return truth.Run({pin: start}, {pin: voltage}, {pin: drift_mv},
                     {"VPWR": current, "VMID": 0.0, "VGND": -current})


def vector(level, voltages, currents=(1e-9, 1e-9), verilog=None, drift_mv=0.0):
    runs = [run(v, start=(level + shift) % 3, current=i, drift_mv=drift_mv)
            for shift, v, i in zip((1, 2), voltages, currents)]
    return truth.Vector({"A": 0}, {"Y": level}, {"Y": level if verilog is None else verilog}, runs)


# READING LEVELS

@pytest.mark.parametrize("offset, level", [(0.179, 1), (0.181, None), (-0.179, 1), (-0.181, None)])
def test_level_read_at_the_swing_limit(offset, level):
    assert truth.read_level(VMID + offset, VDD, VMID) == level


def test_level_read_nearest():
    assert truth.read_level(0.05, VDD, VMID) == 0
    assert truth.read_level(1.75, VDD, VMID) == 2
    assert truth.read_level(VMID, VDD, VMID) == 1


def test_swing_error_against_hand_calculation():
    assert truth.swing_error_pct(0.9, 1, VDD, VMID) == pytest.approx((0.9 - 0.8199) / 1.8 * 100)
    assert truth.swing_error_pct(1.62, 2, VDD, VMID) == pytest.approx(10.0)


def test_starts_enter_each_output_from_both_other_levels():
    assert truth.starts({"Y": 1, "YN": 0}) == [{"Y": 2, "YN": 1}, {"Y": 0, "YN": 2}]


# JUDGING VECTORS

def test_vector_just_inside_the_swing_limit_is_right():
    right = vector(1, (VMID + 0.179, VMID - 0.179))
    assert truth.summary([right], VDD, VMID)["vectors_wrong"] == 0


@pytest.mark.parametrize("voltages", [(VMID + 0.181, VMID), (VMID, VMID - 0.181)])
def test_vector_just_past_the_swing_limit_counts_wrong(voltages):
    wrong = vector(1, voltages)
    figures = truth.summary([wrong], VDD, VMID)
    assert figures["vectors_wrong"] == 1
    assert figures["swing_err_pct"] == pytest.approx(0.181 / 1.8 * 100)


def test_vector_wrong_when_verilog_differs():
    assert truth.summary([vector(0, (0.0, 0.0), verilog=1)], VDD, VMID)["vectors_wrong"] == 1


def test_vector_wrong_when_verilog_gives_no_level():
    no_level = truth.Vector({"A": 0}, {"Y": 0}, {"Y": None}, vector(0, (0.0, 0.0)).runs)
    assert truth.summary([no_level], VDD, VMID)["vectors_wrong"] == 1


def test_unsettled_output_counts_wrong():
    assert truth.summary([vector(0, (0.0, 0.0), drift_mv=1.01)], VDD, VMID)["vectors_wrong"] == 1
    assert truth.summary([vector(0, (0.0, 0.0), drift_mv=0.99)], VDD, VMID)["vectors_wrong"] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_swing_error_in_both_orders(order):
    vectors = [vector(0, (0.036, 0.0)), vector(2, (1.8, 1.71))]
    figures = truth.summary([vectors[i] for i in order], VDD, VMID)
    assert figures["swing_err_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_swing_error_within_a_vector_in_both_orders(order):
    voltages = (VMID + 0.01, VMID - 0.03)
    figures = truth.summary([vector(1, tuple(voltages[i] for i in order))], VDD, VMID)
    assert figures["swing_err_pct"] == pytest.approx(0.03 / 1.8 * 100)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_static_current_in_both_orders(order):
    vectors = [vector(0, (0.0, 0.0), currents=(2e-8, 3e-9)), vector(2, (1.8, 1.8), currents=(4e-9, -7e-8))]
    figures = truth.summary([vectors[i] for i in order], VDD, VMID)
    assert figures["static_ua"] == pytest.approx(0.07)


def test_no_vectors_refused():
    with pytest.raises(truth.TruthError, match="no vectors"):
        truth.summary([], VDD, VMID)


# PORTS AND REFERENCE

def test_ports_read_with_continuation():
    text = "* x\n.subckt axt_nti_1 A VGND VMID\n+ VNB VPB VPWR Y\nM1 a b c d e\n.ends\n"
    assert spice.subckt_ports(text, "axt_nti_1") == NTI_PORTS.split()


def test_ports_of_a_later_subcircuit_without_parameters():
    text = ".subckt inner a b\n.ends\n.subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y w=1\n.ends\n"
    assert spice.subckt_ports(text, "axt_nti_1") == NTI_PORTS.split()


@pytest.mark.parametrize("text, message", [
    (".subckt axt_pti_1 A Y\n.ends\n", "holds no .subckt axt_nti_1"),
    ("", "holds no .subckt axt_nti_1"),
    (".subckt axt_nti_1 A Y\n.ends\n.SUBCKT axt_nti_1 A Y\n.ends\n", "defines .subckt axt_nti_1 2 times"),
    (".subckt axt_nti_1\n.ends\n", "has no ports"),
])
def test_netlist_without_one_cell_refused(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.subckt_ports(text, "axt_nti_1")


@pytest.mark.parametrize("ports, message", [
    ("A VGND VMID VNB VPB VPWR Y Z", "unknown"),
    ("A VGND VMID VNB VPB VPWR", "missing"),
    ("A VGND VNB VPB VPWR Y", "no supply port VMID"),
])
def test_ports_that_differ_from_the_evaluator_refused(ports, message):
    with pytest.raises(truth.TruthError, match=message):
        truth.check_ports(ports.split(), ["A"], ["Y"])


@pytest.mark.parametrize("table, message", [
    ([], "no vectors"),
    ([({"A": 0}, {})], "no outputs"),
    ([({"A": 0}, {"Y": 2}), ({"B": 1}, {"Y": 0})], "same pins"),
    ([({"A": 3}, {"Y": 2})], "level 3"),
])
def test_garbled_reference_refused(table, message):
    with pytest.raises(truth.TruthError, match=message):
        truth.reference("axt_nti_1", table)


# VERILOG

def test_verilog_output_read():
    text = "axtern_truth 0 Y=1 YN=0\nVCD info\naxtern_truth 1 Y=x YN=z\n"
    assert truth.read_verilog_output(text, 2, ["Y", "YN"]) == [{"Y": 2, "YN": 0}, {"Y": 1, "YN": None}]


@pytest.mark.parametrize("text", [
    "axtern_truth 0 Y=1\n",
    "axtern_truth 0 Y=1\naxtern_truth 0 Y=0\n",
    "axtern_truth 0 Y=1\naxtern_truth one Y=0\n",
    "axtern_truth 0 Y=1\naxtern_truth 1 Q=0\n",
])
def test_garbled_verilog_output_refused(text):
    with pytest.raises(truth.TruthError):
        truth.read_verilog_output(text, 2, ["Y"])


def test_icarus_failure_fails(tmp_path):
    with pytest.raises(truth.TruthError, match="iverilog failed"):
        truth.run_verilog("axt_nti_1", CASES / "truth" / "broken.v", NTI_TABLE, ["A"], ["Y"], tmp_path)


def test_missing_verilog_model_fails(tmp_path):
    with pytest.raises(truth.TruthError, match="no Verilog model"):
        truth.run_verilog("axt_nti_1", tmp_path / "absent.v", NTI_TABLE, ["A"], ["Y"], tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(truth.TruthError, match="iverilog is not on PATH"):
        truth.run_verilog("axt_nti_1", ROOT / "cells" / "axt_nti_1" / "axt_nti_1.v", NTI_TABLE,
                          ["A"], ["Y"], tmp_path)


# NGSPICE OUTPUT

def fake_run(tmp_path, monkeypatch, log_text):
    log = tmp_path / "fake.out"
    log.write_text(log_text)
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))
    netlist = tmp_path / "axt_nti_1.spice"
    netlist.write_text(f".subckt axt_nti_1 {NTI_PORTS}\n.ends\n")
    return truth.simulate("axt_nti_1", netlist, "* header\n", tmp_path / "run", VDD, VMID,
                          ngspice=str(FAKE), table=NTI_TABLE)


def test_recorded_ngspice_output_read(tmp_path, monkeypatch):
    vectors = fake_run(tmp_path, monkeypatch, NTI_LOG.read_text())
    figures = truth.summary(vectors, VDD, VMID)
    assert figures["vectors_wrong"] == 0
    assert figures["static_ua"] == pytest.approx(0.0283242, rel=1e-4)


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    text = NTI_LOG.read_text().replace("end_3_y             =  2.", "end_3_y             =  2.x", 1)
    assert text != NTI_LOG.read_text()
    with pytest.raises(spice.SpiceError, match="does not parse"):
        fake_run(tmp_path, monkeypatch, text)


def test_missing_ngspice_figure_fails(tmp_path, monkeypatch):
    text = "\n".join(line for line in NTI_LOG.read_text().splitlines() if not line.startswith("i_6_vgnd"))
    with pytest.raises(spice.SpiceError, match="did not print i_6_vgnd"):
        fake_run(tmp_path, monkeypatch, text)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="error"):
        fake_run(tmp_path, monkeypatch, NTI_LOG.read_text() + "\nError: no such vector v(y_7)\n")


def test_start_not_imposed_fails(tmp_path, monkeypatch):
    text = NTI_LOG.read_text().replace("start_2_y           =  8.199000e-01",
                                       "start_2_y           =  1.800000e+00", 1)
    assert text != NTI_LOG.read_text()
    with pytest.raises(truth.TruthError, match="run 2: Y started at 1.8000 V"):
        fake_run(tmp_path, monkeypatch, text)


# MARGIN

@pytest.mark.parametrize("cell, vsw, expected", [
    ("axt_nti_1", 0.6, (0.8199 - 0.6 - 0.18) * 1000),
    ("axt_pti_1", 1.1, (1.1 - 0.8199 - 0.18) * 1000),
])
def test_margin_against_hand_calculation(tmp_path, monkeypatch, cell, vsw, expected):
    log = tmp_path / "fake.out"
    log.write_text(f"vsw = {vsw}\nvsw_last = {vsw}\n")
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))
    monkeypatch.setitem(margin.LITERALS, cell, (margin.LITERALS[cell][0], CASES / "truth" / "nti_op.sp"))
    result = margin.switching_margins(cell, f".subckt {cell} A Y\n.ends\n", "* header\n", tmp_path, VDD, VMID,
                                      ngspice=str(FAKE))
    assert result["margin_mv"] == pytest.approx(expected)


def test_margin_with_two_crossings_fails(tmp_path, monkeypatch):
    log = tmp_path / "fake.out"
    log.write_text("vsw = 0.6\nvsw_last = 0.7\n")
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))
    with pytest.raises(levels.LevelsError, match="crosses VDD/2"):
        margin.switching_margins("axt_nti_1", ".subckt axt_nti_1 A Y\n.ends\n", "* header\n", tmp_path,
                                 VDD, VMID, ngspice=str(FAKE))


# SIGN-OFF SETTING

def signoff_environment(monkeypatch, tmp_path, header_text, vdd="1.6", vmid="0.7"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    values = {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd, "SIGNOFF_VMID": vmid,
              "SIGNOFF_CORNER": "ss"}
    for key, value in values.items():
        monkeypatch.setenv(key, value)


def test_signoff_setting_read(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, ".temp 100\n.param vdd=1.6\n.param vmid=0.7\n")
    netlist, header, folder, vdd, vmid = truth.signoff_setting()
    assert (netlist.name, folder, vdd, vmid) == ("cells.spice", tmp_path, 1.6, 0.7)


@pytest.mark.parametrize("header, message", [
    (".param vdd=1.6\n.param vmid=0.75\n", "VMID = 0.7 V from signoff, but .* sets 0.75 V"),
    (".param vdd=1.8\n.param vmid=0.7\n", "VDD = 1.6 V from signoff, but .* sets 1.8 V"),
    (".param vdd=1.6\n", "has no .param vmid"),
    (".param vdd=1.6\n.param vmid=0.7v\n", "not a number"),
    (".param vdd=1.6\n.param vmid = nan\n", "vmid = nan is not a finite number"),
    (".param vdd=inf\n.param vmid=0.7\n", "vdd = inf is not a finite number"),
])
def test_signoff_header_that_disagrees_refused(monkeypatch, tmp_path, header, message):
    signoff_environment(monkeypatch, tmp_path, header)
    with pytest.raises(truth.TruthError, match=message):
        truth.signoff_setting()


def test_ngspice_cause_printed(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, ".param vdd=1.6\n.param vmid=0.7\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "spice" / "nti_no_ends.spice"))
    assert truth.main(["axt_nti_1", "--signoff"]) == 1
    error = capsys.readouterr().err
    assert "exited with status 1: Error: Mismatch of .subckt ... .ends statements!" in error
    assert len(error.strip().splitlines()) == 1


def test_outside_signoff_fails(monkeypatch, capsys):
    for key in truth.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    assert truth.main(["axt_nti_1", "--signoff"]) == 1
    error = capsys.readouterr().err
    assert "not run by signoff" in error and len(error.strip().splitlines()) == 1


# COMMAND LINE

def test_unknown_corner_fails(capsys):
    assert truth.main(["axt_nti_1", "--corner", "nokit"]) == 1
    error = capsys.readouterr().err
    assert "unknown corner 'nokit'" in error and len(error.strip().splitlines()) == 1


def test_missing_extraction_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(truth, "EXTRACTED", tmp_path)
    monkeypatch.setattr(truth, "BUILD", tmp_path / "truth")
    assert truth.main(["axt_nti_1", "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert "signoff extract signoff/axtern.toml axt_nti_1" in error
    assert not (tmp_path / "truth").exists()


def test_unknown_cell_fails(capsys):
    assert truth.main(["nocell", "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert "nocell" in error and len(error.strip().splitlines()) == 1


# SECOND SIMULATION
# A DC operating point of the same netlist must give the settled output and static current
# that the truth deck reads for A = VMID.

def test_settled_level_matches_an_operating_point(tmp_path):
    subprocess.run([ROOT / "scripts" / "netlist.sh", "axt_nti_1", tmp_path], check=True,
                   capture_output=True)
    netlist = tmp_path / "axt_nti_1.spice"
    header = spice.header("tt", 25, {"vdd": VDD, "vmid": VMID})
    vectors = truth.simulate("axt_nti_1", netlist, header, tmp_path / "truth", VDD, VMID,
                             table=NTI_TABLE)

    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist.read_text())
    op = spice.run(CASES / "truth" / "nti_op.sp", folder, header,
                   expect=("y_op", "ipwr_op", "ignd_op", "imid_op"))

    middle = vectors[1]
    assert middle.inputs == {"A": 1}
    for each in middle.runs:
        assert each.voltages["Y"] == pytest.approx(op["y_op"], abs=1e-4)
        assert each.read["Y"] == 0
        assert each.currents["VPWR"] == pytest.approx(op["ipwr_op"], rel=0.02)
        assert each.currents["VGND"] == pytest.approx(op["ignd_op"], rel=0.02)
    assert middle.static_ua() == pytest.approx(abs(op["ipwr_op"]) * 1e6, rel=0.02)


# RAIL-GATED PARTNER
# The static row of axt_and2n_1 must catch the review's R8 case, a transmission partner gated
# from a ternary rail, and pass the cell as drawn.

def static_bound(row):
    config = tomllib.loads((ROOT / "signoff" / "axtern.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def test_rail_gated_partner_past_the_static_bound(tmp_path):
    subprocess.run([ROOT / "scripts" / "netlist.sh", "axt_and2n_1", tmp_path], check=True,
                   capture_output=True)
    header = spice.header("tt", 25, {"vdd": VDD, "vmid": VMID})
    bound = static_bound("and2n_static_ua")
    figures = {}
    for name, netlist in (("drawn", tmp_path / "axt_and2n_1.spice"),
                          ("rail", CASES / "truth" / "and2n_rail_partner.spice")):
        vectors = truth.simulate("axt_and2n_1", netlist, header, tmp_path / name, VDD, VMID)
        figures[name] = truth.summary(vectors, VDD, VMID)
    assert figures["drawn"]["vectors_wrong"] == 0
    assert figures["drawn"]["static_ua"] < bound
    assert figures["rail"]["vectors_wrong"] >= 1
    assert figures["rail"]["static_ua"] > bound


# MUL3 SCHEMATIC
# Sign-off runs truth_mul3 on the extraction; the schematic keeps the figures that doc/sizing.md gives for it.

def test_mul3_schematic_meets_the_truth_rows(tmp_path):
    subprocess.run([ROOT / "scripts" / "netlist.sh", "axt_mul3_1", tmp_path], check=True,
                   capture_output=True)
    corner = levels.corner("tt")
    header = spice.header("tt", 25, {"vdd": corner.vdd, "vmid": corner.vmid})
    vectors = truth.simulate("axt_mul3_1", tmp_path / "axt_mul3_1.spice", header, tmp_path / "run",
                             corner.vdd, corner.vmid)
    figures = truth.summary(vectors, corner.vdd, corner.vmid)
    assert figures["vectors_wrong"] == 0
    assert figures["swing_err_pct"] < 10
    assert figures["static_ua"] < 1
