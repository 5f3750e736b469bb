import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("compare_bench", ROOT / "benches" / "compare" / "compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)


def test_thermometer_code():
    assert [compare.thermometer(level) for level in range(3)] == [(0, 0), (1, 0), (1, 1)]


def test_ternary_pin_drives_its_complement_rail():
    design = compare.DESIGNS["axt_cyc1_1"]
    assert compare.wires(design, "A", 1, 1.8, 0.8) == [("A", 0.8), ("AN", 0.8)]
    assert compare.wires(design, "A", 2, 1.8, 0.8) == [("A", 1.8), ("AN", 0.0)]
    assert compare.output_wires(design, "Y", 0, 1.8, 0.8) == [("Y", 0.0)]
    binary = compare.DESIGNS["bin_cyc1"]
    assert compare.output_wires(binary, "YN", 1, 1.8, 0.8) == [("YN1", 1.8), ("YN2", 0.0)]


def test_binary_netlists_do_the_evaluator_s_work():
    # Read each kit cell as its Boolean function and hold the netlist's outputs to the evaluator.
    gates = {"and2_1": lambda a, b: a & b, "nand2_1": lambda a, b: 1 - (a & b), "inv_1": lambda a: 1 - a,
             "or2_1": lambda a, b: a | b, "nor2_1": lambda a, b: 1 - (a | b),
             "buf_1": lambda a: a, "and2b_1": lambda a_n, b: (1 - a_n) & b,
             "nand2b_1": lambda a_n, b: 1 - ((1 - a_n) & b)}
    subckts, current = {}, None
    for line in compare.BINARY.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = []
        elif words[0] == ".ends":
            current = None
        elif current:
            subckts[current].append(words)
    for name, design in (("bin_min2", "axt_and2n_1"), ("bin_max2", "axt_or2n_1"), ("bin_cyc1", "axt_cyc1_1")):
        for vector, expected in compare.tdpl.truth_table(design):
            nets = {}
            for pin in compare.tdpl.cell(design).inputs:
                nets[f"{pin}1"], nets[f"{pin}2"] = compare.thermometer(vector[pin])
            for words in subckts[name]:
                cell = words[-1].removeprefix("sky130_fd_sc_hd__")
                inputs = words[1:-6]
                nets[words[-2]] = gates[cell](*(nets[net] for net in inputs))
            for out in ("Y", "YN"):
                assert (nets[f"{out}1"], nets[f"{out}2"]) == compare.thermometer(expected[out]), (name, vector)


def plan_of(delays):
    return [{"before": (0,), "after": (index + 1,), "moving": [("Y", f"t{index}")],
             "sources": [(f"q{index}", f"i{index}", 1.0)]} for index in range(len(delays))]


def results_of(delays, charge=-10e-15, current=-1e-9):
    start = (compare.PRESET_NS + compare.RAMP_NS / 2) * 1e-9
    results = {}
    for index, delay in enumerate(delays):
        results[f"t{index}"] = start + delay * 1e-9
        results[f"q{index}_start"], results[f"q{index}_stop"] = 0.0, charge
        results[f"i{index}"] = current
    return results


@pytest.mark.parametrize("delays", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_delay_in_both_orders(delays):
    figures = compare.figures(plan_of(delays), results_of(delays))
    assert figures["worst_delay_ns"] == pytest.approx(2.0)
    assert figures["worst_step"] == ((0,), (delays.index(2.0) + 1,))


def test_energy_takes_off_the_static_power():
    # 10 fC from a 1 V source is 10 fJ, less 1 nW over the 30 ns window, 0.03 fJ
    figures = compare.figures(plan_of((1.0,)), results_of((1.0,)))
    assert figures["energy_fj"] == pytest.approx(10 - 0.03)
    assert figures["leakage_mean_nw"] == pytest.approx(1.0)


def test_no_moving_output_fails():
    plan = plan_of((1.0,))
    plan[0]["moving"] = []
    with pytest.raises(compare.CompareError, match="no output moved"):
        compare.figures(plan, results_of((1.0,)))


def test_area_read_from_lef(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO one\n  SIZE 1.38 BY 2.72 ;\nEND one\n")
    assert compare.area_um2(lef, "one") == pytest.approx(3.7536)
    with pytest.raises(compare.CompareError, match="no SIZE for two"):
        compare.area_um2(lef, "two")


def test_unknown_design_fails(capsys):
    assert compare.main(["bin_nokit"]) == 1
    assert capsys.readouterr().err == "compare.py: unknown design bin_nokit; known: " \
        "axt_and2n_1, bin_min2, axt_or2n_1, bin_max2, axt_cyc1_1, bin_cyc1\n"
