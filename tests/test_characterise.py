import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from axtern import cells, characterise, levels, liberty, liberty_reader, spice, tdpl

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
FAKE_NGSPICE = Path(__file__).parent / "cases" / "spice" / "fake_ngspice"
NTI = characterise.cell_model("axt_nti_1")
GRID = ((0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 1.5), (0.0005, 0.001, 0.003, 0.01, 0.03, 0.07, 0.2))


def synthetic(delays, slews=None, missing=None, cell=NTI):
    """A result on a 7 x 7 grid whose delays (ns) are given per case index."""
    steps = characterise.cases(cell)
    runs = []
    for number, case in enumerate(steps):
        for i in range(7):
            for j in range(7):
                if (number, i, j) == missing:
                    continue
                runs.append({
                    "case": number, "slew": i, "load": j,
                    "outputs": {out: {"edge": "rise" if end > start else "fall",
                                      "delay": delays[number] * 1e-9,
                                      "slew": (slews or delays)[number] * 1e-9, "step": 1.8}
                                for out, start, end in case.outputs},
                    "energy": 1e-15, "capacitance": {"A": 2e-15},
                })
    return {"cell": cell.name, "vdd": 1.8, "vmid": 0.82, "max_step": 1e-10,
            "grid": {"slew_ns": list(GRID[0]), "load_pf": list(GRID[1])},
            "cases": characterise.case_records(steps), "runs": runs,
            "leakage": [{"state": {"A": level}, "power_nw": 1.0 + level} for level in range(3)],
            "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25, "vmid": 0.82}}


# LEVEL PAIRS

def test_nti_steps_that_move_its_output():
    labels = [case.label for case in characterise.cases(NTI)]
    assert labels == ["A 0->1", "A 1->0", "A 0->2", "A 2->0"]


def test_and2n_steps_cover_every_side_level():
    steps = characterise.cases(characterise.cell_model("axt_and2n_1"))
    sides = {case.side for case in steps if case.pin == "A"}
    assert sides == {(("B", 1),), (("B", 2),)}
    assert characterise.cell_model("axt_and2n_1").input_levels({"A": 0, "B": 1}) == {"A": 0, "B": 1, "AN": 2, "BN": 1}


def test_input_only_pin_steps_every_pair():
    diode = characterise.cell_model("axt_ant_1")
    steps = characterise.cases(diode)
    assert [case.label for case in steps] == ["DIODE 0->1", "DIODE 1->0", "DIODE 1->2", "DIODE 2->1",
                                              "DIODE 0->2", "DIODE 2->0"]
    assert all(case.outputs == () for case in steps)
    assert characterise.worst_tables({"cell": "axt_ant_1", "grid": {"slew_ns": [0.1], "load_pf": [0.001]},
                                      "cases": characterise.case_records(steps), "runs": []}) == {}


def test_input_only_pin_charges_over_the_whole_window():
    assert characterise.gates_only(characterise.cell_model("axt_ant_1"), "DIODE")


def test_input_only_deck_takes_every_run():
    diode = characterise.cell_model("axt_ant_1")
    text = characterise.deck(diode, ["DIODE", "VGND", "VMID", "VNB", "VPB", "VPWR"],
                             characterise.Supply(1.8, 0.82), ((0.1,), (0.001,)), characterise.cases(diode))
    assert "let ok = 1" in text
    assert "alter c_" not in text


# WORST OVER PAIRS

@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_worst_fall_over_pairs_in_both_orders(first, second):
    tables = characterise.worst_tables(synthetic({0: first, 1: 0.5, 2: second, 3: 0.7}))
    fall = tables[("A", "Y")]["fall"]
    assert fall["delay"][3][3] == pytest.approx(2.0)
    assert fall["pairs"][3][3] == ("A 0->1" if first > second else "A 0->2")
    assert tables[("A", "Y")]["rise"]["delay"][0][6] == pytest.approx(0.7)
    assert tables[("A", "Y")]["sense"] == "negative_unate"


def test_worst_slew_taken_apart_from_delay():
    tables = characterise.worst_tables(synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7},
                                                 slews={0: 0.1, 1: 0.5, 2: 0.3, 3: 0.7}))
    assert tables[("A", "Y")]["fall"]["slew"][0][0] == pytest.approx(0.3)


def test_energy_from_full_swing_steps_only():
    result = synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7})
    for run in result["runs"]:
        run["energy"] = 5e-15 if run["case"] == 0 else 1e-15
    assert characterise.worst_tables(result)[("A", "Y")]["fall"]["energy"][2][2] == pytest.approx(1e-3)


def test_energy_of_two_moving_outputs_split():
    and2n = characterise.cell_model("axt_and2n_1")
    result = synthetic({number: 1.0 for number in range(20)}, cell=and2n)
    tables = characterise.worst_tables(result, and2n)
    assert tables[("A", "Y")]["rise"]["energy"][1][1] == pytest.approx(0.5e-3)
    assert tables[("B", "YN")]["fall"]["energy"][1][1] == pytest.approx(0.5e-3)


def test_complement_arcs_take_the_opposite_sense():
    and2n = characterise.cell_model("axt_and2n_1")
    tables = characterise.worst_tables(synthetic({number: 1.0 for number in range(20)}, cell=and2n), and2n)
    timing = characterise.with_complements(and2n, tables)
    assert timing[("A", "Y")]["sense"] == "positive_unate"
    assert timing[("AN", "Y")]["sense"] == "negative_unate"
    assert timing[("BN", "YN")]["sense"] == "positive_unate"
    assert timing[("AN", "Y")]["rise"] is tables[("A", "Y")]["rise"]
    assert len(timing) == 8


def test_missing_pair_fails():
    with pytest.raises(characterise.CharacteriseError, match="A 0->2 is missing at grid \\(4, 5\\)"):
        characterise.worst_tables(synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7}, missing=(2, 4, 5)))


def test_pairs_that_are_not_the_cells_fail():
    result = synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7})
    result["cases"] = result["cases"][:3]
    with pytest.raises(characterise.CharacteriseError, match="not the cell's"):
        characterise.worst_tables(result)


def test_pair_run_twice_fails():
    result = synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7})
    result["runs"].append(dict(result["runs"][0]))
    with pytest.raises(characterise.CharacteriseError, match="ran twice"):
        characterise.worst_tables(result)


@pytest.mark.parametrize("first, second", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_capacitance_worst_over_pairs(first, second):
    result = synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7})
    for run in result["runs"]:
        run["capacitance"]["A"] = {0: first, 2: second}.get(run["case"], 1e-15)
    capacitance = characterise.pin_capacitance(result)["A"]
    assert capacitance["rise"] == pytest.approx(3e-3)
    assert capacitance["fall"] == pytest.approx(1e-3)


def test_capacitance_only_at_the_fastest_ramp_and_smallest_load():
    result = synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7})
    for run in result["runs"]:
        if (run["slew"], run["load"]) != characterise.CAPACITANCE_POINT:
            run["capacitance"]["A"] = 50e-15
    assert characterise.pin_capacitance(result)["A"]["rise"] == pytest.approx(2e-3)


def test_capacitance_missing_an_edge_fails():
    result = synthetic({0: 2.0, 1: 0.5, 2: 1.0, 3: 0.7})
    for run in result["runs"]:
        if run["case"] in (1, 3):
            run["capacitance"] = {}
    with pytest.raises(characterise.CharacteriseError, match="no rise and fall charge for pin A"):
        characterise.pin_capacitance(result)


# A pin that passes its level straight to Y, so its charge stops at the ramp's end
PASS_SOURCE = replace(NTI, network=tdpl.Network({"Y": (tdpl.Branch("A"),)}))


def input_run(tail_start, cell=PASS_SOURCE):
    """Vectors of an A 0->2 step at 10 ps: 20 fF on the ramp, and 10 fC more from ``tail_start``."""
    supply = characterise.Supply(1.8, 0.82)
    ramp_end = characterise.EDGE_START + 0.01e-9 / characterise.SLEW_SHARE
    tail_end = tail_start + 10e-12
    edges = (characterise.EDGE_START, ramp_end, tail_start, tail_end)
    times = sorted({k * 1e-12 for k in range(0, 3001)} | set(edges)
                   | {t + 1e-16 for t in edges} | {t - 1e-16 for t in edges})
    ramp_current = 20e-15 * 1.8 / (ramp_end - characterise.EDGE_START)
    a, current, y = [], [], []
    for t in times:
        share = min(max((t - characterise.EDGE_START) / (ramp_end - characterise.EDGE_START), 0.0), 1.0)
        a.append(1.8 * share)
        on_ramp = characterise.EDGE_START < t < ramp_end
        in_tail = tail_start < t < tail_end
        current.append(-(ramp_current if on_ramp else 0.0) - (1e-3 if in_tail else 0.0))
        y.append(1.8 if t < 0.5e-9 else 0.0 if t > 0.7e-9 else 1.8 * (0.7e-9 - t) / 0.2e-9)
    zeros = [0.0] * len(times)
    vectors = {"time": times, "v(a)": a, "v(y)": y, "i(vpwr)": zeros, "i(vmid)": zeros, "i(v_a)": current}
    case = characterise.Case("A", 0, 2, (), (("Y", 2, 0),))
    return characterise.measure_run(vectors, cell, case, supply, 0.0005, 0.01, 0.0, {"A": 0.0})


def test_pass_source_charge_stops_at_the_ramp():
    ramp_end = characterise.EDGE_START + 0.01e-9 / characterise.SLEW_SHARE
    assert input_run(ramp_end + 1e-12)["capacitance"]["A"] * 1e15 == pytest.approx(20.0, rel=0.02)
    assert input_run(ramp_end - 11e-12)["capacitance"]["A"] * 1e15 == pytest.approx(20.0 + 10.0 / 1.8, rel=0.02)


def test_gate_only_charge_runs_to_the_window_end():
    ramp_end = characterise.EDGE_START + 0.01e-9 / characterise.SLEW_SHARE
    for tail_start in (ramp_end + 1e-12, 2.5e-9):
        charge = input_run(tail_start, NTI)["capacitance"]["A"] * 1e15
        assert charge == pytest.approx(20.0 + 10.0 / 1.8, rel=0.02)


def test_which_pins_drive_only_gates():
    assert characterise.gates_only(NTI, "A")
    assert not characterise.gates_only(PASS_SOURCE, "A")
    assert not any(characterise.gates_only(AND2N, pin) for pin in ("A", "AN", "B", "BN"))


AND2N = characterise.cell_model("axt_and2n_1")


def charged_rise(cell, case, load_pf, supply_current=0.0, drop=()):
    """A rising step whose outputs are charged by ``supply_current`` from VPWR, else by the input."""
    supply = characterise.Supply(1.8, 0.82)
    ramp_end = characterise.EDGE_START + 0.01e-9 / characterise.SLEW_SHARE
    times = sorted({k * 1e-12 for k in range(0, 3001)} | {characterise.EDGE_START, ramp_end})
    vectors = {"time": times}
    for pin, level in cell.input_levels({**dict(case.side), case.pin: case.start}).items():
        final = cell.input_levels({**dict(case.side), case.pin: case.end})[pin]
        vectors[f"v({pin.lower()})"] = [
            supply.volts(level) + (supply.volts(final) - supply.volts(level))
            * min(max((t - characterise.EDGE_START) / (ramp_end - characterise.EDGE_START), 0.0), 1.0)
            for t in times]
        vectors[f"i(v_{pin.lower()})"] = [0.0] * len(times)
    for out, start, end in case.outputs:
        low, high = supply.volts(start), supply.volts(end)
        vectors[f"v({out.lower()})"] = [low if t < 0.5e-9 else high if t > 0.7e-9
                                        else low + (high - low) * (t - 0.5e-9) / 0.2e-9 for t in times]
    vectors["i(vpwr)"] = [-supply_current if 0.5e-9 < t < 0.7e-9 else 0.0 for t in times]
    vectors["i(vmid)"] = [0.0] * len(times)
    for name in drop:
        del vectors[name]
    static = {pin: 0.0 for pin in cell.input_levels({**dict(case.side), case.pin: case.start})}
    return characterise.measure_run(vectors, cell, case, supply, load_pf, 0.01, 0.0, static)


def test_energy_of_a_load_charged_by_the_supply():
    # VPWR gives C V^2, half of it stored in the load, so the cell's own share is the other half.
    case = characterise.Case("A", 2, 0, (), (("Y", 0, 2),))
    energy = charged_rise(NTI, case, 0.1, supply_current=0.1e-12 * 1.8 / 0.2e-9)["energy"]
    assert energy * 1e15 == pytest.approx(0.5 * 0.1e3 * 1.8 ** 2, rel=0.02)


def test_energy_of_a_load_charged_from_the_input():
    # Y and YN of axt_and2n_1 are charged through pass devices, so the supplies owe nothing for the load.
    case = characterise.Case("A", 0, 2, (("B", 2),), (("Y", 0, 2), ("YN", 2, 0)))
    assert charged_rise(AND2N, case, 0.1)["energy"] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("assignment, output, expected", [
    ({"A": 2, "B": 2}, "Y", False),
    ({"A": 0, "B": 0}, "YN", True),
    ({"A": 0, "B": 2}, "YN", False),
    ({"A": 1, "B": 0}, "YN", False),
])
def test_supply_driven_outputs_of_and2n(assignment, output, expected):
    assert characterise.supply_driven(AND2N, assignment, output) is expected


def test_nti_output_is_always_supply_driven():
    assert all(characterise.supply_driven(NTI, {"A": level}, "Y") for level in (0, 1, 2))


def test_energy_without_the_supply_current_fails():
    case = characterise.Case("A", 2, 0, (), (("Y", 0, 2),))
    with pytest.raises(characterise.CharacteriseError, match="no vector vpwr#branch"):
        charged_rise(NTI, case, 0.1, drop=("i(vpwr)",))


# MIDPOINT AND SLEW

def ramp(start, end, t_start, t_end, stop=10.0, points=1001):
    times = [stop * k / (points - 1) for k in range(points)]
    values = [start if t <= t_start else end if t >= t_end
              else start + (end - start) * (t - t_start) / (t_end - t_start) for t in times]
    return times, values


def test_midpoint_and_slew_of_a_ramp():
    times, values = ramp(0.0, 1.8, 1.0, 2.0)
    middle, slew = characterise.edge(times, values, 1.8, 0.009)
    assert middle == pytest.approx(1.5)
    assert slew == pytest.approx(0.6)


def test_falling_step_to_vmid():
    times, values = ramp(1.8, 0.82, 1.0, 3.0)
    middle, slew = characterise.edge(times, values, 0.82 - 1.8, 0.009)
    assert middle == pytest.approx(2.0)
    assert slew == pytest.approx(1.2)


def test_step_that_never_crosses_its_midpoint_fails():
    times, values = ramp(0.0, 0.85, 1.0, 2.0)
    with pytest.raises(characterise.MeasureError, match="moved 0.85 V of a 1.8 V step"):
        characterise.edge(times, values, 1.8, 0.009)


def test_step_just_over_half_is_measured():
    times, values = ramp(0.0, 0.95, 1.0, 2.0)
    assert characterise.edge(times, values, 1.8, 0.009)[0] == pytest.approx(1.5)


def test_step_in_the_wrong_direction_fails():
    times, values = ramp(1.8, 0.0, 1.0, 2.0)
    with pytest.raises(characterise.MeasureError):
        characterise.edge(times, values, 1.8, 0.009)


def test_unsettled_output_fails():
    times, values = ramp(0.0, 1.8, 1.0, 9.9)
    with pytest.raises(characterise.MeasureError, match="still moving"):
        characterise.edge(times, values, 1.8, 0.009)


def test_crossing_that_never_happens_fails():
    with pytest.raises(characterise.MeasureError, match="never crosses"):
        characterise.crossing([0.0, 1.0, 2.0], [0.0, 0.4, 0.8], 0.9, True)


def test_integral_from_a_start_time():
    times, values = [0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 3.0, 3.0]
    assert characterise.integral(times, values) == pytest.approx(6.0)
    assert characterise.integral(times, values, start=1.5) == pytest.approx(0.5 * (2.0 + 3.0) * 0.5 + 3.0)
    assert characterise.integral(times, values, start=0.5, end=1.5) == pytest.approx(0.5 + 0.5 * (1.0 + 2.0) * 0.5)
    assert characterise.integral(times, values, start=2.5, end=2.5) == 0.0


# NGSPICE OUTPUT

def test_log_results_read():
    runs, leaks = characterise.parse_log((CASES / "good.out").read_text(), "good.out")
    assert runs == {"0": (0, 0, 0), "1": (0, 0, 1)}
    assert leaks == {0: (-2.79915e-13, 0.0)}


@pytest.mark.parametrize("name, message", [
    ("garbled.out", "garbled result"),
    ("error.out", "ngspice log line 3"),
    ("unsettled.out", "did not settle"),
    ("warning.out", "Warning from checkvalid"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.parse_log((CASES / name).read_text(), name)


def test_state_with_missing_input_current_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(CASES / "good.out"))
    netlist = tmp_path / "axt_nti_1.spice"
    netlist.write_text(".subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y\n.ends axt_nti_1\n")
    with pytest.raises(characterise.CharacteriseError, match="state 0 has 2 currents, not 3"):
        characterise.characterise("axt_nti_1", netlist, "* header\n", characterise.Supply(1.8, 0.82),
                                  tmp_path / "run", grid=GRID, ngspice=str(FAKE_NGSPICE))


def test_model_warning_of_the_kit_resistor_passes():
    runs, leaks = characterise.parse_log((CASES / "resistor_warning.out").read_text(), "log")
    assert leaks == {0: (0.0, 0.0)}


def test_model_warning_of_the_kit_diode_passes():
    log = "Warning: xdut.x0:ndiode: IKR too small - model effect disabled!\naxt_leak 0 0 0 0\n"
    assert characterise.parse_log(log, "log") == ({}, {0: (0.0, 0.0, 0.0)})


def test_other_diode_warning_fails():
    with pytest.raises(characterise.CharacteriseError, match="log line 1"):
        characterise.parse_log("Warning: xdut.x0:ndiode: BV too small - model effect disabled!\n", "log")


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "run0"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(y)\tvoltage\n"
                    b"Binary:\n" + b"\0" * 40)
    with pytest.raises(characterise.CharacteriseError, match="40 bytes of data for 2 x 3"):
        characterise.read_raw(raw)
    with pytest.raises(characterise.CharacteriseError, match="was not written"):
        characterise.read_raw(tmp_path / "run1")


def test_garbled_ngspice_output_fails_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(CASES / "garbled.out"))
    netlist = tmp_path / "axt_nti_1.spice"
    netlist.write_text(".subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y\n.ends axt_nti_1\n")
    with pytest.raises(characterise.CharacteriseError, match="garbled result"):
        characterise.characterise("axt_nti_1", netlist, "* header\n", characterise.Supply(1.8, 0.82),
                                  tmp_path / "run", grid=GRID, ngspice=str(FAKE_NGSPICE))


def test_missing_ngspice_fails(tmp_path):
    netlist = tmp_path / "axt_nti_1.spice"
    netlist.write_text(".subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y\n.ends axt_nti_1\n")
    with pytest.raises(characterise.CharacteriseError, match="not found"):
        characterise.characterise("axt_nti_1", netlist, "* header\n", characterise.Supply(1.8, 0.82),
                                  tmp_path / "run", grid=GRID, ngspice="no-such-ngspice")


def test_unknown_port_fails(tmp_path):
    netlist = tmp_path / "axt_nti_1.spice"
    netlist.write_text(".subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y EXTRA\n.ends axt_nti_1\n")
    with pytest.raises(characterise.CharacteriseError, match="EXTRA"):
        characterise.characterise("axt_nti_1", netlist, "* header\n", characterise.Supply(1.8, 0.82),
                                  tmp_path / "run", grid=GRID, ngspice=str(FAKE_NGSPICE))


def test_every_library_cell_has_characterisation_data():
    for name in cells.library_cells():
        characterise.cell_model(name)


def test_unknown_cell_fails():
    with pytest.raises(characterise.CharacteriseError, match="no characterisation data for axt_nokit_1"):
        characterise.cell_model("axt_nokit_1")


# KIT GRID

def test_kit_grid_is_inv_1s():
    slews, loads = characterise.kit_grid()
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(0.181284)


def test_kit_grid_of_six_points_fails():
    with pytest.raises(characterise.CharacteriseError, match="is not 7 rising values"):
        characterise.kit_grid(CASES / "kit_six_points.lib")


def test_kit_grid_missing_library_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="does not exist"):
        characterise.kit_grid(tmp_path / "nokit.lib")


# ARCS BENCH LIMITS

@pytest.mark.parametrize("table, simulated, off", [
    (105.1, 100.0, True), (104.9, 100.0, False), (94.9, 100.0, True), (95.1, 100.0, False),
    (3.0, 1.0, False), (3.1, 1.0, True), (1.0, 3.1, True),
])
def test_arc_limit_just_past_each_side(table, simulated, off):
    assert characterise.compare(table / 1e3, simulated / 1e3)[2] is off


def nti_library(rise, fall=None):
    lines = ['library ("x") {', '    cell ("axt_nti_1") {', '        pin ("A") {']
    if rise is not None:
        lines.append(f"            rise_capacitance : {rise};")
    lines.append(f"            fall_capacitance : {fall if fall is not None else 0.005};")
    lines += ["        }", "    }", "}"]
    return liberty.parse("\n".join(lines))


@pytest.mark.parametrize("written, simulated, off", [
    (0.01051, 0.010, 1), (0.01049, 0.010, 0), (0.00949, 0.010, 1), (0.00951, 0.010, 0),
    (0.010, 0.01052, 0), (0.010, 0.01054, 1),
])
def test_capacitance_limit_just_past_each_side(written, simulated, off):
    figures = characterise.capacitance_errors(nti_library(written), NTI, {"A": {"rise": simulated, "fall": 0.005}})
    assert figures["capacitances"] == 2
    assert figures["capacitance_off"] == off


@pytest.mark.parametrize("rise, fall", [(0.0060, 0.0050), (0.0050, 0.0060)])
def test_capacitance_worst_error_in_both_orders(rise, fall):
    figures = characterise.capacitance_errors(nti_library(rise, fall), NTI, {"A": {"rise": 0.005, "fall": 0.005}})
    assert figures["worst_capacitance_error_pct"] == pytest.approx(20.0)


def test_capacitance_missing_from_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="no readable rise_capacitance"):
        characterise.capacitance_errors(nti_library(None), NTI, {"A": {"rise": 0.005, "fall": 0.005}})


def test_capacitance_not_positive_fails():
    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        characterise.capacitance_errors(nti_library(0.005), NTI, {"A": {"rise": 0.0, "fall": 0.005}})


def test_arcs_bench_outside_signoff_fails(monkeypatch):
    for key in characterise.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    assert characterise.main(["axt_nti_1", "--signoff"]) == 1


# HAND CHECKS
def test_ngspice_cause_given(tmp_path):
    netlist = ROOT / "tests" / "cases" / "spice" / "nti_no_ends.spice"
    with pytest.raises(characterise.CharacteriseError,
                       match="status 1: Error: Mismatch of .subckt ... .ends statements!"):
        characterise.characterise("axt_nti_1", netlist, ".param vdd=1.8\n.param vmid=0.82\n",
                                  characterise.Supply(1.8, 0.82), tmp_path / "run", grid=((0.1,), (0.01,)))


# These read the committed Liberty and the netlist that signoff extract wrote (make cells).

TT_LIBRARY = ROOT / "lib" / "axtern__tt_025C_1v80.lib"
EXTRACTED = ROOT / "build" / "extracted" / "axt_nti_1.spice"


@pytest.fixture(scope="module")
def tt_nti():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make cells first")
    library = liberty.parse(TT_LIBRARY.read_text())
    return library.one("cell", "axt_nti_1"), liberty.arcs(library, "axt_nti_1")[("A", "Y")]


def tt_header():
    corner = levels.corner("tt")
    return corner, spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})


def run_deck(tmp_path, body):
    corner, header = tt_header()
    deck = tmp_path / "hand.sp"
    deck.write_text("axtern hand check of axt_nti_1\n.include corner.spice\n.include cell.spice\n"
                    ".option gmin=1e-15 method=gear\n" + body)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cell.spice").write_text(EXTRACTED.read_text())
    return corner, spice.run(deck, folder, header)


def test_rise_delay_against_pull_up_current(tt_nti):
    # The hvt pull-up charges the largest load to VDD/2 with about the current that the levels
    # study measured with the output held at VDD/2.
    data = tomllib.loads((ROOT / "tech" / "levels.toml").read_text())
    chosen = data["nti"]["candidate"]
    current = next(c for c in data["candidate"] if c["name"] == chosen)["idrive_up_ua_tt"]["25"] * 1e-6
    _, arc = tt_nti
    slews, loads, rise = arc["cell_rise"]
    hand_ns = loads[-1] * 1e-12 * 0.5 * 1.8 / current * 1e9
    assert rise[0][-1] == pytest.approx(hand_ns, rel=0.15)
    assert arc["cell_fall"][2][0][-1] < 0.5 * hand_ns


def ramp_charges(tmp_path, cell_name, corner, pin, steps, window):
    """Q/V of each step of ``pin`` in its own deck, one instance a step, with a 1 ps maximum step.

    ngspice's own integral of the source current is taken up to ``window`` seconds after the
    ramp's start, with 0.5 fF on every output.
    """
    cell = characterise.cell_model(cell_name)
    netlist = ROOT / "build" / "extracted" / f"{cell_name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make cells first")
    ports = spice.subckt_ports(netlist.read_text(), cell_name)
    slew_ns = characterise.kit_grid()[0][characterise.CAPACITANCE_POINT[0]]
    start_time, ramp = 0.2e-9, slew_ns * 1e-9 / characterise.SLEW_SHARE
    supply = characterise.Supply(corner.vdd, corner.vmid)
    lines = [f"axtern pin charge of {cell_name}", ".include corner.spice", ".include cell.spice",
             ".option gmin=1e-15 method=gear", "vpwr VPWR 0 {vdd}", "vmid VMID 0 {vmid}", "vgnd VGND 0 0"]
    names = {"VPB": "VPWR", "VNB": "VGND", "VPWR": "VPWR", "VMID": "VMID", "VGND": "VGND"}
    for number, case in enumerate(steps):
        before = cell.input_levels({**dict(case.side), case.pin: case.start})
        after = cell.input_levels({**dict(case.side), case.pin: case.end})
        for driven in before:
            old, new = supply.volts(before[driven]), supply.volts(after[driven])
            lines.append(f"v{driven}{number} {driven}{number} 0 pwl(0 {old} {start_time} {old} "
                         f"{start_time + ramp} {new})")
        for out in cell.outputs:
            lines.append(f"c{out}{number} {out}{number} 0 0.5f")
        nodes = " ".join(names.get(port, f"{port}{number}") for port in ports)
        lines.append(f"x{number} {nodes} {cell_name}")
    lines += [".control", f"tran 0.1p {start_time + window!r} 0 1p"]
    for number in range(len(steps)):
        lines += [f"let whole{number} = integ(i(v{pin}{number}))",
                  f"let charge{number} = whole{number}[length(whole{number}) - 1]", f"print charge{number}"]
    lines += [".endc", ".end", ""]
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "charge.sp"
    deck.write_text("\n".join(lines))
    folder = tmp_path / "charge"
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist.read_text())
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    figures = spice.run(deck, folder, header)
    return [-figures[f"charge{number}"] / (supply.volts(case.end) - supply.volts(case.start)) * 1e12
            for number, case in enumerate(steps)]


@pytest.mark.parametrize("cell_name", ["axt_nti_1", "axt_and2n_1"])
def test_pin_capacitance_against_charge(cell_name, tmp_path):
    # The A rise capacitance is the worst Q/V over the rising steps of A at the centre slew. The NTI's
    # A drives only gates, so its charge runs for 5 ns, past the slow output edge. A of axt_and2n_1 is a
    # pass source and its charge stops at the ramp's end. The whole-window charge of A 0->1 with B at 2
    # is also taken, to show what that leaves out: Y and its load, charged through the pass pair after
    # the ramp. The first AND/NAND drew more than 1.5 times the written figure there, from the
    # contention with its pull-down that one path per output removed (review R15).
    corner = levels.corner("tt")
    library = liberty.parse(TT_LIBRARY.read_text())
    written = float(library.one("cell", cell_name).one("pin", "A").attributes["rise_capacitance"])
    model = characterise.cell_model(cell_name)
    steps = [case for case in characterise.cases(model) if case.pin == "A" and case.end > case.start]
    ramp = characterise.kit_grid()[0][characterise.CAPACITANCE_POINT[0]] * 1e-9 / characterise.SLEW_SHARE
    window = 5e-9 if characterise.gates_only(model, "A") else ramp
    charges = ramp_charges(tmp_path, cell_name, corner, "A", steps, window)
    assert written == pytest.approx(max(charges), rel=0.05)
    if cell_name == "axt_and2n_1":
        contended = [case for case in steps if (case.start, case.end, case.side) == (0, 1, (("B", 2),))]
        whole = ramp_charges(tmp_path / "whole", cell_name, corner, "A", contended, 2.5e-9)
        assert whole[0] > written


def test_energy_against_load_cv2(tt_nti):
    _, arc = tt_nti
    library = liberty.parse(TT_LIBRARY.read_text())
    power = library.one("cell", "axt_nti_1").one("pin", "Y").one("internal_power")
    _, loads, rise = liberty_reader.read_table(power.one("rise_power"))
    _, _, fall = liberty_reader.read_table(power.one("fall_power"))
    half_cv2 = 0.5 * (loads[-1] - loads[0]) * 1.8 ** 2
    assert rise[0][-1] - rise[0][0] == pytest.approx(half_cv2, rel=0.1)
    assert fall[0][-1] - fall[0][0] == pytest.approx(-half_cv2, rel=0.1)


def test_pass_output_energy_does_not_take_the_load_from_the_supplies():
    # Y of axt_and2n_1 is charged through the pass devices from A or B, so its rise plus fall energy
    # must not move with the load by C VDD^2, as it would for an output that a supply charges.
    library = liberty.parse(TT_LIBRARY.read_text())
    pin = library.one("cell", "axt_and2n_1").one("pin", "Y")
    for power in pin.find("internal_power"):
        _, loads, rise = liberty_reader.read_table(power.one("rise_power"))
        _, _, fall = liberty_reader.read_table(power.one("fall_power"))
        change = (rise[0][-1] + fall[0][-1]) - (rise[0][0] + fall[0][0])
        assert abs(change) < 0.1 * (loads[-1] - loads[0]) * 1.8 ** 2, power.attributes["related_pin"]


@pytest.mark.xfail(strict=True, reason="the window ends when the outputs settle, while the NTI of BN, "
                   "with its weak hvt pull-up, still draws crowbar current in the next inverter: "
                   "18.8 fJ in the library against 52.2 fJ over 10 ns")
def test_and2n_edge_energy_against_a_long_run(tmp_path):
    # B 0->2 with A at 2 moves Y up and YN down, and each table holds half the edge's energy.
    library = liberty.parse(TT_LIBRARY.read_text())
    cell = library.one("cell", "axt_and2n_1")
    written = 0.0
    for out, table in (("Y", "rise_power"), ("YN", "fall_power")):
        power = next(group for group in cell.one("pin", out).find("internal_power")
                     if group.attributes["related_pin"] == "B")
        written += liberty_reader.read_table(power.one(table))[2][0][0] * 1e-12
    netlist = ROOT / "build" / "extracted" / "axt_and2n_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make cells first")
    corner = levels.corner("tt")
    ramp_end = 0.2e-9 + 0.01e-9 / characterise.SLEW_SHARE
    deck = tmp_path / "energy.sp"
    deck.write_text(
        "axtern edge energy of axt_and2n_1\n.include corner.spice\n.include cell.spice\n"
        ".option gmin=1e-15 method=gear\nvpwr VPWR 0 {vdd}\nvmid VMID 0 {vmid}\n"
        f"va A 0 {{vdd}}\nvan AN 0 0\nvb B 0 pwl(0 0 0.2n 0 {ramp_end!r} {{vdd}})\n"
        f"vbn BN 0 pwl(0 {{vdd}} 0.2n {{vdd}} {ramp_end!r} 0)\ncy Y 0 0.5f\ncyn YN 0 0.5f\n"
        "x1 A AN B BN 0 VMID 0 VPWR VPWR Y YN axt_and2n_1\n"
        ".control\ntran 0.1p 10.2n 0 5p\n"
        f"let whole = integ(-({corner.vdd!r} * i(vpwr) + {corner.vmid!r} * i(vmid)))\n"
        "let energy = whole[length(whole) - 1]\nprint energy\n.endc\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist.read_text())
    header = spice.header(corner.process, corner.temp, {"vdd": corner.vdd, "vmid": corner.vmid})
    figures = spice.run(deck, folder, header)
    assert written * 1e15 == pytest.approx(figures["energy"] * 1e15, rel=0.1)


def test_leakage_against_operating_point(tt_nti, tmp_path):
    cell, _ = tt_nti
    written = {group.attributes["when"]: float(group.attributes["value"])
               for group in cell.find("leakage_power")}
    corner, figures = run_deck(tmp_path, (
        "vpwr0 VPWR0 0 {vdd}\nvpwr2 VPWR2 0 {vdd}\nvmid VMID 0 {vmid}\n"
        "xlow 0 0 VMID 0 VPWR0 VPWR0 Y0 axt_nti_1\nxhigh VPWR2 0 VMID 0 VPWR2 VPWR2 Y2 axt_nti_1\n"
        ".control\nop\nlet low = -i(vpwr0)\nlet high = -i(vpwr2)\nprint low\nprint high\n.endc\n.end\n"))
    assert written["!A"] == pytest.approx(figures["low"] * corner.vdd * 1e9, rel=0.05)
    assert written["A"] == pytest.approx(figures["high"] * corner.vdd * 1e9, rel=0.05)


def test_fall_grid_against_a_2_ps_run(tt_nti, tmp_path):
    # R7: the fall of the NTI, worst at the 0 to 1 step, against the same runs with a 2 ps maximum step.
    _, arc = tt_nti
    corner, header = tt_header()
    rising = lambda case: case.end > case.start
    result = characterise.characterise("axt_nti_1", EXTRACTED, header, characterise.Supply(corner.vdd, corner.vmid),
                                       tmp_path / "fine", step=2e-12, select=rising)
    fine = characterise.worst_tables(result, select=rising)[("A", "Y")]["fall"]
    offs = []
    for name, kind in (("cell_fall", "delay"), ("fall_transition", "slew")):
        rows = arc[name][2]
        for i in range(7):
            for j in range(7):
                if characterise.compare(rows[i][j], fine[kind][i][j])[2]:
                    offs.append((name, i, j, rows[i][j], fine[kind][i][j]))
    assert offs == []


def test_window_waits_out_a_pass_through_level_2(tmp_path):
    # On A 0->2, Y of axt_cyc1_1 visits level 2 while the slow NTI of AN rises, then falls to 0.
    # The window must run past that visit, so Y's fall is measured after it and not within it.
    netlist = ROOT / "build" / "extracted" / "axt_cyc1_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make cells first")
    corner, header = tt_header()
    slews, loads = characterise.kit_grid()
    step = lambda case: (case.pin, case.start, case.end) == ("A", 0, 2)
    result = characterise.characterise("axt_cyc1_1", netlist, header, characterise.Supply(corner.vdd, corner.vmid),
                                       tmp_path / "run", grid=([slews[0]], [loads[0]]), select=step)
    (record,) = result["runs"]
    y_fall, yn_rise = record["outputs"]["Y"], record["outputs"]["YN"]
    assert (y_fall["edge"], yn_rise["edge"]) == ("fall", "rise")
    # The NTI of AN has its hvt pull-up of L = 2, so its output takes well over a nanosecond to rise.
    assert y_fall["delay"] > 1e-9 and yn_rise["delay"] > 1e-9
