import pytest

from axtern import edge, fall

VDD, VMID = 1.6, 0.737
BAND = 0.1 * VDD


def ramp(points):
    times = [t * 1e-9 for t, _ in points]
    return times, [v for _, v in points]


# STEPS

def test_mul3_falls_by_hand():
    labels = [step.label for step in fall.falls("axt_mul3_1")]
    assert labels == [
        "YN for A 0->1 B=1", "Y for A 2->1 B=1", "Y for A 1->2 B=2", "YN for A 0->2 B=2",
        "YN for B 0->1 A=1", "Y for B 2->1 A=1", "Y for B 1->2 A=2", "YN for B 0->2 A=2",
    ]


def test_nti_has_no_fall_to_1():
    assert fall.falls("axt_nti_1") == []


# SETTLING

def test_settle_time_by_interpolation():
    times, output = ramp([(0, VDD), (1, VDD), (3, VMID + BAND + 0.2), (5, VMID + BAND - 0.2), (9, VMID)])
    assert fall.settle_time(times, output, 1e-9, VMID, VDD) == pytest.approx(3e-9)


def test_last_entry_counts():
    times, output = ramp([(0, VDD), (1, VDD), (2, VMID), (3, VMID - BAND - 0.1), (4, VMID - BAND + 0.1), (6, VMID)])
    assert fall.settle_time(times, output, 1e-9, VMID, VDD) == pytest.approx(2.5e-9)


def test_output_just_outside_the_band_at_the_end():
    times, output = ramp([(0, VDD), (1, VDD), (5, VMID + BAND + 0.001)])
    with pytest.raises(fall.FallError, match="outside"):
        fall.settle_time(times, output, 1e-9, VMID, VDD)


def test_output_just_inside_the_band_at_the_end():
    times, output = ramp([(0, VDD), (1, VDD), (5, VMID + BAND - 0.001)])
    assert fall.settle_time(times, output, 1e-9, VMID, VDD) < 4e-9


def test_output_not_at_level_2_at_the_step():
    times, output = ramp([(0, VMID), (1, VMID), (5, VMID)])
    with pytest.raises(fall.FallError, match="not at level 2"):
        fall.settle_time(times, output, 1e-9, VMID, VDD)


@pytest.mark.parametrize("times, worst", [([2.0, 7.5], 7.5), ([7.5, 2.0], 7.5)])
def test_worst_in_both_orders(times, worst):
    assert fall.figures(times) == {"fall_to_1_ns": worst, "fall_steps": 2}


def test_no_step_measured():
    with pytest.raises(fall.FallError):
        fall.figures([])


# INPUTS

def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "fall.txt"
    path.write_text("time v(in_0) v(out_0)\n0 0 1.6\n1e-9 x 1.6\n")
    with pytest.raises(edge.EdgeError, match="does not parse"):
        fall.measure(path, fall.falls("axt_mul3_1")[:1], VDD, VMID)


def test_missing_column(tmp_path):
    path = tmp_path / "fall.txt"
    path.write_text("time v(in_0)\n0 0\n1e-9 0\n")
    with pytest.raises(fall.FallError, match="no column v\\(out_0\\)"):
        fall.measure(path, fall.falls("axt_mul3_1")[:1], VDD, VMID)


def test_ports_that_do_not_match(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt axt_mul3_1 A AN B VGND VMID VNB VPB VPWR Y YN\n.ends\n")
    ports = fall.cell_ports(netlist, "axt_mul3_1")
    with pytest.raises(fall.FallError, match="do not match"):
        fall.deck("axt_mul3_1", ports, fall.falls("axt_mul3_1"), VDD, VMID)


def test_missing_netlist_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(fall, "BUILD", tmp_path / "build")
    absent = tmp_path / "absent.spice"
    assert fall.main(["axt_mul3_1", "--corner", "ss", "--netlist", str(absent)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no netlist" in error
    assert not (tmp_path / "build").exists()
