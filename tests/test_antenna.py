import pytest

from axtern import antenna, bench

NETLIST = """* axt_ant_1, extracted by Magic
.subckt axt_ant_1 DIODE VGND VMID VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.61
+ area=0.42575
Cw0 DIODE VGND 7.75e-17
.ends axt_ant_1
"""


def netlist(*devices, head=".subckt axt_ant_1 DIODE VGND VMID VNB VPB VPWR", tail=".ends axt_ant_1"):
    return "\n".join([head, *devices, tail]) + "\n"


def test_area_from_the_extracted_netlist():
    assert antenna.diode_area_um2(NETLIST) == pytest.approx(0.42575)


def test_diodes_on_the_pin_add_and_others_are_left_out():
    text = netlist("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.2 perim=2",
                   "X1 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.3 perim=2",
                   "X2 VNB VMID sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=9")
    assert antenna.diode_area_um2(text) == pytest.approx(0.5)


@pytest.mark.parametrize("area, accepted", [(99.9, True), (100.1, False), (4.2575e11, False), (0, False)])
def test_area_limit(area, accepted):
    text = netlist(f"X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area={area} perim=2")
    if accepted:
        assert antenna.diode_area_um2(text) == pytest.approx(area)
    else:
        with pytest.raises(antenna.AntennaError, match="is not an area in um2"):
            antenna.diode_area_um2(text)


@pytest.mark.parametrize("text, message", [
    (netlist("X0 VNB VMID sky130_fd_pr__diode_pw2nd_05v5 area=0.4 perim=2"), "has its cathode on DIODE"),
    (netlist("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=big perim=2"), "no readable area"),
    (netlist("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2"), "no readable area"),
    (netlist("X0 DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4"), "has 1 nodes"),
    (netlist("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4", tail=""), "has no .ends"),
    (netlist("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4", head=".subckt axt_nokit_1 DIODE"),
     "holds 0 subcircuits"),
    (NETLIST + NETLIST, "holds 2 subcircuits"),
    ("", "holds 0 subcircuits"),
])
def test_unusable_netlist_refused(text, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.diode_area_um2(text)


@pytest.mark.parametrize("high, middle", [(5.0, 4.9), (4.9, 5.0)])
def test_leakage_is_the_larger_level(high, middle):
    result = antenna.figures(0.4, {"leak_2_pa": high, "leak_1_pa": middle})
    assert result["leak_pa"] == 5.0
    assert result["diode_area_um2"] == 0.4


def test_command_outside_signoff_fails(monkeypatch, tmp_path, capsys):
    for key in bench.KEYS:
        monkeypatch.delenv(key, raising=False)
    monkeypatch.chdir(tmp_path)
    assert antenna.main(["--signoff"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("axtern.antenna: not run by signoff") and error.count("\n") == 1
    assert list(tmp_path.iterdir()) == []


def test_command_with_a_garbled_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd = 1.8\n.param vmid = 0.8\n")
    garbled = tmp_path / "cell.spice"
    garbled.write_text(netlist("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=? perim=2"))
    run = tmp_path / "run"
    run.mkdir()
    environment = {"SIGNOFF_NETLIST": garbled, "SIGNOFF_HEADER": header, "SIGNOFF_DIR": run,
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_VMID": "0.8"}
    for key, value in environment.items():
        monkeypatch.setenv(key, str(value))
    assert antenna.main(["--signoff"]) == 1
    assert "no readable area" in capsys.readouterr().err
    assert list(run.iterdir()) == []
