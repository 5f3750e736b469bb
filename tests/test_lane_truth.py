import subprocess
import sys
from pathlib import Path

import pytest

from axtern import lane_truth, spice, tdpl, truth

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = "axt_and2n_1"       # same pins as mul3, A/AN passed and B/BN on literals


def subckt(name, ports, body="R1 a b 1k"):
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"


PARK_PORTS = ["A", "AN", "P", "PN", "SLEEP", "SLEEPN", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y", "YN"]
PRODUCT_PORTS = ["A", "AN", "B", "BN", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y", "YN"]


# REFERENCE

def test_reference_parks_both_inputs():
    table = lane_truth.reference(STAND_IN)
    assert len(table) == 54
    for vector, outputs in table:
        if vector["SLEEP"] == 2:
            expected = vector["PARK"]
        else:
            expected = min(vector["K"], vector["X"])
        assert outputs == {"Y": expected, "YN": 2 - expected}


def test_reference_of_the_mul3_lane():
    if "axt_mul3_1" not in tdpl.CELLS:
        pytest.xfail("axt_mul3_1 is drawn on another branch and is not in the evaluator here")
    for vector, outputs in lane_truth.reference():
        k, x = (vector["PARK"], vector["PARK"]) if vector["SLEEP"] == 2 else (vector["K"], vector["X"])
        assert outputs["Y"] == (k * x) % 3


# NETLIST

def test_lane_netlist_joins_ports_by_name():
    netlists = {"axt_park_1": subckt("axt_park_1", list(reversed(PARK_PORTS))),
                STAND_IN: subckt(STAND_IN, PRODUCT_PORTS)}
    text = lane_truth.lane_netlist(netlists, STAND_IN)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    park_x = dict(zip(reversed(PARK_PORTS), lines["xpark_x"][1:-1]))
    assert park_x["A"] == "X" and park_x["Y"] == "x_parked" and park_x["P"] == "PARK"
    product = dict(zip(PRODUCT_PORTS, lines["xproduct"][1:-1]))
    assert product["A"] == "x_parked" and product["B"] == "k_parked" and product["BN"] == "kn_parked"
    assert f".subckt axt_lane {' '.join(lane_truth.PORTS)}" in text


def test_lane_netlist_refuses_ports_it_cannot_wire():
    netlists = {"axt_park_1": subckt("axt_park_1", PARK_PORTS[:-1]), STAND_IN: subckt(STAND_IN, PRODUCT_PORTS)}
    with pytest.raises(lane_truth.LaneTruthError, match="absent"):
        lane_truth.lane_netlist(netlists, STAND_IN)
    netlists["axt_park_1"] = subckt("axt_park_1", PARK_PORTS + ["EXTRA"])
    with pytest.raises(lane_truth.LaneTruthError, match="unwired"):
        lane_truth.lane_netlist(netlists, STAND_IN)


def test_lane_netlist_takes_a_product_with_its_own_taps():
    own_taps = [port for port in PRODUCT_PORTS if port not in ("VNB", "VPB")]
    netlists = {"axt_park_1": subckt("axt_park_1", PARK_PORTS), STAND_IN: subckt(STAND_IN, own_taps)}
    text = lane_truth.lane_netlist(netlists, STAND_IN)
    product = next(line.split() for line in text.splitlines() if line.startswith("xproduct"))
    assert dict(zip(own_taps, product[1:-1]))["VPWR"] == "VPWR" and "VPB" not in product


def test_lane_netlist_refuses_a_missing_supply():
    netlists = {"axt_park_1": subckt("axt_park_1", PARK_PORTS),
                STAND_IN: subckt(STAND_IN, [port for port in PRODUCT_PORTS if port != "VMID"])}
    with pytest.raises(lane_truth.LaneTruthError, match=r"absent \['VMID'\]"):
        lane_truth.lane_netlist(netlists, STAND_IN)


def test_lane_netlist_needs_both_cells():
    with pytest.raises(lane_truth.LaneTruthError, match="no netlist given for axt_and2n_1"):
        lane_truth.lane_netlist({"axt_park_1": subckt("axt_park_1", PARK_PORTS)}, STAND_IN)
    with pytest.raises(spice.SpiceError, match="holds no .subckt axt_park_1"):
        lane_truth.lane_netlist({"axt_park_1": "* empty\n", STAND_IN: subckt(STAND_IN, PRODUCT_PORTS)}, STAND_IN)


def test_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(lane_truth.LaneTruthError, match="no extracted netlist"):
        lane_truth.read_netlists(tmp_path, STAND_IN)


# VERILOG

def test_lane_model_agrees_with_the_reference(tmp_path):
    model = tmp_path / "axt_lane.v"
    model.write_text(lane_truth.lane_model(STAND_IN))
    table, inputs, outputs = truth.reference("axt_lane", lane_truth.reference(STAND_IN))
    levels = truth.run_verilog("axt_lane", model, table, inputs, outputs, tmp_path)
    assert levels == [expected for _, expected in table]


def test_lane_model_needs_the_cell_models(tmp_path):
    with pytest.raises(lane_truth.LaneTruthError, match="no Verilog model"):
        lane_truth.lane_model(STAND_IN, tmp_path)


# COMMAND

def test_command_refuses_an_unknown_corner():
    result = subprocess.run([sys.executable, "-m", "axtern.lane_truth", "--corner", "nokit"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("axtern.lane_truth: ") and len(result.stderr.strip().splitlines()) == 1
