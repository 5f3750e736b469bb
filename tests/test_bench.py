import pytest

from axtern import bench


def setting(monkeypatch, tmp_path, header_text, vdd="1.6", vmid="0.7369"):
    header = tmp_path / "header.spice"
    header.write_bytes(header_text if isinstance(header_text, bytes) else header_text.encode())
    values = {"SIGNOFF_NETLIST": str(tmp_path / "cell.spice"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd, "SIGNOFF_VMID": vmid}
    for key, value in values.items():
        monkeypatch.setenv(key, value)


def test_setting_read(monkeypatch, tmp_path):
    setting(monkeypatch, tmp_path, ".param vdd = 1.6\n.param vmid = 0.7369\n")
    read = bench.signoff_setting()
    assert (read.vdd, read.vmid, read.folder, read.netlist.name) == (1.6, 0.7369, tmp_path, "cell.spice")
    assert read.header_text.startswith(".param vdd")


@pytest.mark.parametrize("written, accepted", [
    (0.7369 + 0.99 * bench.SUPPLY_TOLERANCE_V, True),
    (0.7369 + 1.01 * bench.SUPPLY_TOLERANCE_V, False),
    (0.7369 - 1.01 * bench.SUPPLY_TOLERANCE_V, False),
])
def test_header_tolerance(monkeypatch, tmp_path, written, accepted):
    setting(monkeypatch, tmp_path, f".param vdd = 1.6\n.param vmid = {written!r}\n")
    if accepted:
        assert bench.signoff_setting().vmid == 0.7369
    else:
        with pytest.raises(bench.BenchError, match="VMID = 0.7369 V from signoff"):
            bench.signoff_setting()


@pytest.mark.parametrize("header, vdd, vmid, message", [
    (".param vdd = 1.6\n.param vmid = 0.7369\n", "nan", "0.7369", "VDD = nan V is not a finite number"),
    (".param vdd = 1.6\n.param vmid = 0.7369\n", "-1.6", "0.7369", "not a positive supply"),
    (".param vdd = 1.6\n.param vmid = 0.7369\n", "1.6", "1.7", "does not lie between 0 and VDD"),
    (".param vdd = 1.6\n.param vmid = 0.7369\n", "1.6V", "0.7369", "unreadable supply"),
    (".param vdd = 1.6\n", "1.6", "0.7369", "has no .param vmid"),
    (".param vdd = 1.6\n.param vmid = 0.7v\n", "1.6", "0.7369", "is not a number"),
    (b"\xff\xfe\x00binary", "1.6", "0.7369", "is not a text file"),
])
def test_bad_setting_refused(monkeypatch, tmp_path, header, vdd, vmid, message):
    setting(monkeypatch, tmp_path, header, vdd, vmid)
    with pytest.raises(bench.BenchError, match=message):
        bench.signoff_setting()


def test_missing_variable_refused(monkeypatch, tmp_path):
    setting(monkeypatch, tmp_path, ".param vdd = 1.6\n.param vmid = 0.7369\n")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError, match="not run by signoff: SIGNOFF_HEADER not set"):
        bench.signoff_setting()


def test_missing_header_and_folder_refused(monkeypatch, tmp_path):
    setting(monkeypatch, tmp_path, ".param vdd = 1.6\n.param vmid = 0.7369\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.signoff_setting()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "header.spice"))
    with pytest.raises(bench.BenchError, match="is not a folder"):
        bench.signoff_setting()
