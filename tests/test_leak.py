import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from axtern import leak, levels, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leak"
PARK_LEAF = {"axt_park_1": CASES / "park_leaf.spice"}
EXTRACTED_PARK = ROOT / "build" / "extracted" / "axt_park_1.spice"
VDD, VMID = 1.8, 0.8

needs_park = pytest.mark.skipif(not EXTRACTED_PARK.is_file(), reason="axt_park_1 is not extracted in this tree")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def figures_for(point, drawn, inputs=None):
    """Figures of one point whose supplies deliver ``drawn`` (A), with input source currents added."""
    figures = {f"i_{point.name}_{source}": 0.0 for source in leak.SOURCES}
    for source, current in (inputs or {}).items():
        figures[f"i_{point.name}_{source}"] = current
    for supply in leak.SUPPLIES:
        figures[f"i_{point.name}_{supply.lower()}"] = -drawn[supply]
    return figures


def balanced(vpwr, vmid=0.0):
    return {"VPWR": vpwr, "VMID": vmid, "VGND": -vpwr - vmid}


def results_of(powers_by_point):
    return [leak.Result(point, balanced(power / VDD), power) for point, power in powers_by_point.items()]


# CURRENTS AND POWER

def test_power_by_hand():
    assert leak.power({"VPWR": 1e-9, "VMID": -2e-9, "VGND": 1e-9}, VDD, VMID) == pytest.approx(1.8e-9 + 1.6e-9)


def test_input_current_counts_with_the_supply_of_its_level():
    point = leak.Point(True, 0, 1, 2)
    # X sits at level 1, so what its source delivers is VMID's; K at level 2 joins VPWR.
    figures = figures_for(point, {"VPWR": 1e-9, "VMID": 0.0, "VGND": -4e-9}, inputs={"x": -2e-9, "k": -1e-9})
    currents = leak.supply_currents(figures, point)
    assert currents == pytest.approx({"VPWR": 2e-9, "VMID": 2e-9, "VGND": -4e-9})


def test_point_levels_are_complementary():
    levels_of = leak.Point(True, 1, 0, 2).source_levels()
    assert levels_of == {"k": 2, "kn": 0, "x": 0, "xn": 2, "park": 1, "parkn": 1, "sleep": 2, "sleepn": 0}
    assert leak.Point(False, 1, 0, 2).source_levels()["sleep"] == 0


def test_points_cover_every_level_in_both_states():
    run_points = leak.points()
    assert len(run_points) == 54 and len(set(run_points)) == 54


# LIMITS

@pytest.mark.parametrize("park_na, refused", [(99.9, False), (100.1, True)])
def test_park_current_limit(park_na, refused):
    point = leak.Point(True, 0, 0, 0)
    figures = figures_for(point, balanced(1e-9), inputs={"park": park_na * 1e-9})
    # PARK sits at level 0, so its source counts with VGND and the supplies still add up.
    figures[f"i_{point.name}_vgnd"] -= park_na * 1e-9
    if refused:
        with pytest.raises(leak.LeakError, match="PARK draws 100.1 nA at sleep, park 0, X 0, K 0"):
            leak.judge(figures, [point], VDD, VMID)
    else:
        assert len(leak.judge(figures, [point], VDD, VMID)) == 1


@pytest.mark.parametrize("residue_na, refused", [(0.009, False), (0.011, True)])
def test_currents_must_add_up(residue_na, refused):
    point = leak.Point(False, 2, 1, 1)
    drawn = balanced(1e-9)
    drawn["VGND"] += residue_na * 1e-9
    figures = figures_for(point, drawn)
    if refused:
        with pytest.raises(leak.LeakError, match="add up to"):
            leak.judge(figures, [point], VDD, VMID)
    else:
        leak.judge(figures, [point], VDD, VMID)


# WORST AND LOWEST

@pytest.mark.parametrize("first, second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_worst_over_x_and_k_in_both_orders(first, second):
    a, b = leak.Point(True, 0, 1, 0), leak.Point(True, 0, 0, 2)
    chosen = leak.worst(results_of({a: first, b: second}), True, 0)
    assert chosen.point == (a if first > second else b)


def test_worst_ignores_the_other_state_and_park():
    sleeping = leak.Point(True, 0, 0, 0)
    results = results_of({sleeping: 1e-9, leak.Point(False, 0, 1, 1): 5e-6, leak.Point(True, 1, 1, 1): 9e-9})
    assert leak.worst(results, True, 0).point == sleeping


def every_point(sleep_power):
    return results_of({point: (sleep_power[point.park] if point.sleep else 1e-6) for point in leak.points()})


@pytest.mark.parametrize("sleep_power, lowest", [({0: 1e-9, 1: 5e-9, 2: 2e-9}, 0),
                                                 ({0: 2e-9, 1: 5e-9, 2: 1e-9}, 2)])
def test_lowest_park_in_both_orders(sleep_power, lowest):
    figures = leak.summary(every_point(sleep_power), default=0)
    assert figures["lowest_park"] == lowest
    assert figures["default_minus_lowest_nw"] == pytest.approx((sleep_power[0] - sleep_power[lowest]) * 1e9)


def test_summary_figures_by_hand():
    figures = leak.summary(every_point({0: 1.8e-9, 1: 3.6e-9, 2: 2.7e-9}), default=1)
    assert figures["sleep_p1_nw"] == pytest.approx(3.6)
    assert figures["sleep_p1_vpwr_na"] == pytest.approx(2.0)
    assert figures["awake_p2_nw"] == pytest.approx(1000)
    assert figures["default_minus_lowest_nw"] == pytest.approx(1.8)


def test_unknown_default_is_refused():
    with pytest.raises(leak.LeakError, match="default park level 3"):
        leak.summary(every_point({0: 1e-9, 1: 1e-9, 2: 1e-9}), default=3)


# NETLISTS

def test_lane_netlist_assembles_with_its_leaves():
    text, ports, sources = leak.assemble((CASES / "one_lane.spice").read_text(), PARK_LEAF)
    assert sources == PARK_LEAF
    assert ".subckt axt_park_1" in text and ports[-3:] == ["VGND", "VMID", "VPWR"]
    assert leak.port_nodes(ports) == ["k", "kn", "x", "xn", "park", "parkn", "sleep", "sleepn", "y_0", "yn_0",
                                      "vgnd", "vmid", "vpwr"]


@pytest.mark.parametrize("case, message", [
    ("no_park_port", "has no port PARK or PARKN, so its park level is tied inside"),
    ("park_cell_tied", "xu_park_x0: P is on VGND, not on the port PARK"),
    ("no_macro", "holds no .subckt axt8"),
])
def test_macro_refused(case, message):
    with pytest.raises(leak.LeakError, match=message):
        leak.assemble((CASES / f"{case}.spice").read_text(), PARK_LEAF)


def test_unknown_port_refused():
    _, ports, _ = leak.assemble((CASES / "unknown_port.spice").read_text(), PARK_LEAF)
    with pytest.raises(leak.LeakError, match="port TEST"):
        leak.port_nodes(ports)


def test_missing_leaf_refused(tmp_path):
    with pytest.raises(leak.LeakError, match="no netlist of axt_park_1"):
        leak.assemble((CASES / "one_lane.spice").read_text(), {}, tmp_path)


def test_leaf_that_is_another_cell_refused():
    with pytest.raises(leak.LeakError, match="holds no .subckt axt_park_1"):
        leak.assemble((CASES / "one_lane.spice").read_text(), {"axt_park_1": CASES / "no_macro.spice"})


# COMMAND

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "axtern.leak", *arguments], capture_output=True, text=True,
                          cwd=ROOT)


def test_missing_macro_fails_in_one_line(tmp_path):
    result = run_cli(str(tmp_path / "absent"), "--park", "0", "--temp", "85.5")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "no macro netlist" in result.stderr
    assert not (leak.BUILD / "tt_85.5C_park0").exists()


def test_garbled_macro_fails_in_one_line(tmp_path):
    (tmp_path / "axt8.spice").write_text("\x00\x01 not a netlist\n")
    result = run_cli(str(tmp_path), "--park", "1", "--temp", "85.5")
    assert result.returncode == 1 and result.stderr.count("\n") == 1
    assert not (leak.BUILD / "tt_85.5C_park1").exists()


def test_signoff_mode_outside_signoff_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "one_lane.spice", tmp_path / "axt8.spice")
    for key in leak.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    result = run_cli(str(tmp_path), "--signoff")
    assert result.returncode == 1 and "not run by signoff" in result.stderr


# SIMULATION

def corner_header(temp=85):
    corner = levels.corner("tt")
    return spice.header(corner.process, temp, {"vdd": corner.vdd, "vmid": corner.vmid}), corner


@needs_park
@needs_ngspice
def test_one_lane_sleeps_on_the_park_level(tmp_path):
    header, corner = corner_header()
    run_points = [leak.Point(sleep, 0, x, 0) for sleep in (True, False) for x in (0, 1)]
    results, sources = leak.simulate((CASES / "one_lane.spice").read_text(), {}, header, tmp_path,
                                     corner.vdd, corner.vmid, run_points)
    power = {(result.point.sleep, result.point.x): result.power for result in results}
    assert sources["axt_park_1"] == EXTRACTED_PARK
    # With no literal in the lane every point is leakage, and a raw X at level 1 changes it by far less
    # than the microamps of a literal at VMID.
    assert max(power.values()) < 1e-8


@needs_park
@needs_ngspice
def test_park_tied_inside_by_a_resistor_is_refused(tmp_path):
    header, corner = corner_header()
    with pytest.raises(leak.LeakError, match="PARK draws .* so the park level is tied inside the macro"):
        leak.simulate((CASES / "park_resistor.spice").read_text(), {}, header, tmp_path, corner.vdd,
                      corner.vmid, [leak.Point(True, 2, 0, 0)])


@pytest.mark.parametrize("arguments, message", [
    (("--park", "3", "--temp", "85"), "invalid choice: 3"),
    (("--park", "0"), "--park needs --temp"),
    (("--park", "0", "--temp", "hot"), "invalid float value: 'hot'"),
    (("--park", "0", "--temp", "85", "--leaf", "axt_mul3_1"), "'axt_mul3_1' is not CELL=NETLIST"),
])
def test_bad_arguments_fail_in_one_line(tmp_path, arguments, message):
    result = run_cli(str(tmp_path), *arguments)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and message in result.stderr
