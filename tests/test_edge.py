import math
import subprocess
import tomllib
from pathlib import Path

import pytest

from axtern import edge, levels, spice
from axtern.edge import EdgeError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "edge"
VDD = 1.6
VMID = 0.8


# WAVEFORM READER

def test_delays_against_hand_calculation():
    result = edge.delays(CASES / "good.txt", VDD, VMID)
    assert result["vmid_ns"] == pytest.approx(0.4)
    assert result["vmid_high_ns"] == pytest.approx(1.4)
    assert result["ref_vmid_ns"] == pytest.approx(0.25)
    assert result["ref_vmid_low_ns"] == pytest.approx(0.65)
    assert result["rise_ns"] == pytest.approx(0.4)


def test_output_that_never_crosses_fails():
    with pytest.raises(EdgeError, match="vmid_high_ns: output never crosses 0.800 V .* reaches 0.600 V"):
        edge.delays(CASES / "never.txt", VDD, VMID)


def test_garbled_waveform_fails():
    with pytest.raises(EdgeError, match="line 5 does not parse"):
        edge.read_waveforms(CASES / "garbled.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(EdgeError, match="does not exist"):
        edge.delays(tmp_path / "edge.txt", VDD, VMID)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("v(a) v(y)\n0 1\n", "not a wrdata header"),
    ("time v(a)\n0 1\n1e-9 1 2\n", "has 3 fields"),
    ("time v(a)\n0 1\n", "fewer than two"),
    ("time v(a)\n1e-9 1\n0 1\n", "time runs backwards"),
    ("time v(a)\n0 nan\n1e-9 1\n", "not finite"),
])
def test_malformed_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "edge.txt"
    path.write_text(text)
    with pytest.raises(EdgeError, match=message):
        edge.read_waveforms(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text((CASES / "good.txt").read_text().replace("v(y_rise)", "v(y_other)"))
    with pytest.raises(EdgeError, match="no column v\\(y_rise\\)"):
        edge.delays(path, VDD, VMID)


def test_output_on_the_wrong_side_before_the_step_fails():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(EdgeError, match="starts at 1.600 V, not under"):
        edge.step_delay(times, [1.6, 0.8, 0.8], [1.6, 1.6, 1.6], 1.6, 0.8, VDD)
    with pytest.raises(EdgeError, match="starts at 0.000 V, not over"):
        edge.step_delay(times, [0.0, 1.6, 1.6], [0.0, 0.0, 0.0], 0.0, 1.6, VDD, output_rises=False)


def test_input_that_never_crosses_fails():
    with pytest.raises(EdgeError, match="input never crosses"):
        edge.step_delay([0.0, 1e-9], [1.6, 1.5], [0.0, 1.6], 1.6, 0.8, VDD)


def test_output_crossing_before_the_input_is_not_taken():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    source = [1.6, 1.6, 0.8, 0.8, 0.8]
    output = [0.0, 1.6, 0.0, 0.0, 1.6]
    assert edge.step_delay(times, source, output, 1.6, 0.8, VDD) == pytest.approx(2.0e-9)


# WORST STEP AND RATIO

def _delays(vmid_ns, vmid_high_ns, ref_vmid_ns=1.0, ref_vmid_low_ns=1.0):
    return {"vmid_ns": vmid_ns, "vmid_high_ns": vmid_high_ns, "ref_vmid_ns": ref_vmid_ns,
            "ref_vmid_low_ns": ref_vmid_low_ns, "rise_ns": 0.5}


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_step_in_both_orders(first, second):
    assert edge.figures(_delays(first, second))["fall_to_1_ns"] == 5.0


@pytest.mark.parametrize("references, worst", [((1.0, 4.0), 3.0), ((4.0, 1.0), 3.0)])
def test_worst_ratio_in_both_orders(references, worst):
    result = edge.figures(_delays(3.0, 3.0, *references))
    assert result["worst_ratio"] == pytest.approx(worst)


def test_ratio_just_past_the_limit():
    assert edge.figures(_delays(2.001, 1.0))["worst_ratio"] > edge.RATIO_LIMIT
    assert edge.figures(_delays(1.999, 1.0))["worst_ratio"] < edge.RATIO_LIMIT


def test_signoff_row_uses_the_same_limit():
    config = tomllib.loads((ROOT / "signoff" / "axtern.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "pti_fall_to_1_ratio"]
    assert len(rows) == 1
    assert rows[0]["max"] == edge.RATIO_LIMIT
    assert rows[0]["figure"] == "edge_pti.worst_ratio"


def test_zero_reference_fails():
    with pytest.raises(EdgeError, match="is not a delay"):
        edge.figures(_delays(1.0, 1.0, 0.0, 1.0))


# SIGN-OFF ENTRY

def test_outside_signoff_fails(monkeypatch, capsys):
    for key in edge.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    assert edge.main(["axt_pti_1", "--signoff"]) == 1
    err = capsys.readouterr().err
    assert "not run by signoff" in err and len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("vdd, vmid, message", [
    ("1.6V", "0.7", "unreadable supply"),
    ("1.6", "1.7", "does not lie between 0 and VDD"),
])
def test_garbled_supply(monkeypatch, tmp_path, vdd, vmid, message):
    for key in edge.SIGNOFF_KEYS:
        monkeypatch.setenv(key, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_VMID", vmid)
    with pytest.raises(EdgeError, match=message):
        edge.signoff_environment()


def test_header_supply_that_is_not_a_number(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n.param vmid = nan\n")
    for key in edge.SIGNOFF_KEYS:
        monkeypatch.setenv(key, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VMID", str(VMID))
    with pytest.raises(EdgeError, match=".param vmid = nan is not a finite number"):
        edge.signoff_environment()


def test_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(EdgeError, match="does not exist"):
        edge.measure("axt_pti_1", tmp_path / "absent.spice", header, tmp_path, VDD, VMID)


def test_wrapper_joins_ports_by_name(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt axt_pti_1 Y A VPWR VPB VNB VMID VGND\n.ends\n")
    wrapper = edge.cell_wrapper(netlist, "axt_pti_1")
    assert "x1 y a vpwr vpb vnb vmid vgnd axt_pti_1" in wrapper
    assert ".subckt dut a vgnd vmid vnb vpb vpwr y" in wrapper


@pytest.mark.parametrize("text, error, message", [
    (".subckt axt_pti_1 A VGND VMID VNB VPB VPWR\n.ends\n", EdgeError, "has ports"),
    (".subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y\n.ends\n", spice.SpiceError, "holds no .subckt axt_pti_1"),
])
def test_wrapper_refuses_a_wrong_cell(tmp_path, text, error, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(error, match=message):
        edge.cell_wrapper(netlist, "axt_pti_1")


@pytest.mark.parametrize("cell, text, message", [
    ("axt_pti_1", "", "holds no .subckt axt_pti_1"),
    ("axt_nokit_1", ".subckt axt_pti_1 A VGND VMID VNB VPB VPWR Y\n.ends\n", "holds no .subckt axt_nokit_1"),
])
def test_bench_refuses_a_netlist_before_writing(monkeypatch, tmp_path, capsys, cell, text, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n.param vmid={VMID}\n")
    folder = tmp_path / "run"
    folder.mkdir()
    values = {"SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": header, "SIGNOFF_DIR": folder,
              "SIGNOFF_VDD": VDD, "SIGNOFF_VMID": VMID}
    for key, value in values.items():
        monkeypatch.setenv(key, str(value))
    assert edge.main([cell, "--signoff"]) == 1
    err = capsys.readouterr().err
    assert message in err and len(err.strip().splitlines()) == 1
    assert list(folder.iterdir()) == []


def test_ngspice_cause_given(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt axt_pti_1 A VGND VMID VNB VPB VPWR Y\nr1 A Y 1k\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n.param vmid={VMID}\n")
    with pytest.raises(spice.SpiceError, match="status 1: Error: Mismatch of .subckt ... .ends statements!"):
        edge.measure("axt_pti_1", netlist, header, tmp_path, VDD, VMID)


# SECOND SIMULATION
# An ideal switch into a 1 kohm, 100 fF RC, buffered so that the loads do not count, gives
# the deck and the reader a delay known by hand: the switch time less the input midpoint
# time, plus tau ln 2.

IDEAL_DUT = """.subckt dut a vgnd vmid vnb vpb vpwr y
bswitch drive 0 v = {vdd} / (1 + exp((v(a) - 1.0) / 0.002))
rdrive drive rc 1k
crc rc 0 100f
ebuffer y 0 rc 0 1
.ends
"""


RAMP, TAU, THRESHOLD = 133.33e-12, 100e-12, 1.0


@pytest.fixture(scope="module")
def ideal_edges(tmp_path_factory):
    corner = spice.header("tt", 25, {"vdd": VDD, "vmid": VMID})
    return edge.run(corner, IDEAL_DUT, tmp_path_factory.mktemp("ideal"), VDD, VMID)


def test_edge_deck_against_hand_calculation(ideal_edges):
    level = edge.levels_of(VDD, VMID)
    for name, end in (("vmid_ns", level["vmid"]), ("vmid_high_ns", level["vmid_high"])):
        switch = RAMP * (VDD - THRESHOLD) / (VDD - end)
        expected = switch - RAMP / 2 + TAU * math.log(2)
        assert ideal_edges[name] == pytest.approx(expected * 1e9, abs=0.005)


@pytest.mark.xfail(strict=True, reason="on the rising input the deck's time step jumps across the "
                   "ideal switch (1.075 to 1.116 ns), so the edge reads 100 ps against 86 ps by hand")
def test_rising_input_against_hand_calculation(ideal_edges):
    rise = RAMP * THRESHOLD / VDD - RAMP / 2 + TAU * math.log(2)
    assert ideal_edges["rise_ns"] == pytest.approx(rise * 1e9, abs=0.005)


# The cell's switching point from pti_cell.sp on the schematic netlist must hold in an
# operating point 5 mV to each side, and the levels-study deck with the cell's sizes must
# find the same point.

CELL_SIZES = {
    "up_w": 1.0, "up_l": 0.15, "up_m": 4,
    "down_w": 0.5, "down_l": 0.15, "down_m": 1,
    "diode_w": 0.5, "diode_l": 0.15, "diode_m": 3,
    "mid_up_w": 0.42, "mid_up_l": 0.15, "mid_up_m": 1,
    "mid_down_w": 0.42, "mid_down_l": 0.15, "mid_down_m": 1,
    "out_up_w": 1.0, "out_up_l": 0.15, "out_up_m": 1,
    "out_down_w": 0.42, "out_down_l": 0.15, "out_down_m": 1,
}

SIDES_DECK = """axtern axt_pti_1 either side of its switching point
.include corner.spice
.include cell.spice
.option gmin=1e-15
vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
vbelow below 0 {vsw - 0.005}
vabove above 0 {vsw + 0.005}
xbelow below 0 vmid 0 vpwr vpwr y_below axt_pti_1
xabove above 0 vmid 0 vpwr vpwr y_above axt_pti_1
.control
op
let y_below = v(y_below)
let y_above = v(y_above)
print y_below
print y_above
.endc
.end
"""


def _schematic(tmp_path):
    subprocess.run([ROOT / "scripts" / "netlist.sh", "axt_pti_1", tmp_path], check=True,
                   capture_output=True)
    return tmp_path / "axt_pti_1.spice"


def test_switching_point_against_operating_points_and_levels_deck(tmp_path):
    netlist = _schematic(tmp_path)
    corner = {"vdd": 1.8, "vmid": 0.805}
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    (sweep / "cell.spice").write_text(netlist.read_text())
    found = spice.run(ROOT / "benches" / "levels" / "pti_cell.sp", sweep,
                      spice.header("tt", 25, corner), expect=("vsw", "vsw_last"))
    vsw = levels.switching_point(found["vsw"], found["vsw_last"], "axt_pti_1 at tt 25 C")

    deck = tmp_path / "sides.sp"
    deck.write_text(SIDES_DECK)
    sides = tmp_path / "sides"
    sides.mkdir()
    (sides / "cell.spice").write_text(netlist.read_text())
    out = spice.run(deck, sides, spice.header("tt", 25, {**corner, "vsw": vsw}),
                    expect=("y_below", "y_above"))
    assert out["y_below"] > 0.9 * corner["vdd"]
    assert out["y_above"] < 0.1 * corner["vdd"]

    study = spice.run(ROOT / "benches" / "levels" / "pti_diode.sp", tmp_path / "levels",
                      spice.header("tt", 25, {**corner, **CELL_SIZES}), expect=("vsw", "vsw_last"))
    assert study["vsw"] == pytest.approx(vsw, abs=0.002)
