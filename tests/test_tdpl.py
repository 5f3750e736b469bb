import subprocess
import sys
from pathlib import Path

import pytest

from axtern import tdpl
from axtern.tdpl import Branch, Literal, Network, n, p, pair

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases" / "tables"
CUTTER = ROOT / "scripts" / "cut_tables.py"


def levels_of(table, pin):
    return [outputs[pin] for _, outputs in table]


# CELLS

def test_cells_listed():
    assert set(tdpl.CELLS) == {"axt_nti_1", "axt_pti_1", "axt_tiem_1", "axt_and2n_1", "axt_mul3_1", "axt_conb_1",
                               "axt_spare_1", "axt_park_1", "axt_or2n_1", "axt_cyc1_1"}


def test_nti_and_pti():
    assert tdpl.truth_table("axt_nti_1") == [({"A": 0}, {"Y": 2}), ({"A": 1}, {"Y": 0}), ({"A": 2}, {"Y": 0})]
    assert levels_of(tdpl.truth_table("axt_pti_1"), "Y") == [2, 2, 0]


def test_tiem():
    assert tdpl.truth_table("axt_tiem_1") == [({}, {"TM": 1})]
    assert tdpl.transistor_count("axt_tiem_1") == 0


def test_and2n_is_min_and_its_complement():
    table = tdpl.network_table(tdpl.AND2N, ("A", "B"))
    assert len(table) == 9
    for inputs, outputs in table:
        assert inputs["AN"] == 2 - inputs["A"] and inputs["BN"] == 2 - inputs["B"]
        low = min(inputs["A"], inputs["B"])
        assert outputs == {"Y": low, "YN": 2 - low}


def test_and2n_vector_order():
    order = [(inputs["A"], inputs["B"]) for inputs, _ in tdpl.truth_table("axt_and2n_1")]
    assert order == [(a, b) for a in range(3) for b in range(3)]


def test_park_passes_a_awake_and_p_asleep():
    table = tdpl.truth_table("axt_park_1")
    assert len(table) == 18
    for inputs, outputs in table:
        chosen = inputs["P"] if inputs["SLEEP"] == 2 else inputs["A"]
        assert outputs == {"Y": chosen, "YN": 2 - chosen}
    assert tdpl.transistor_count("axt_park_1") == 8


def test_park_needs_a_complementary_sleep_pair():
    vector = {"A": 0, "AN": 2, "P": 2, "PN": 0, "SLEEP": 0, "SLEEPN": 0}
    with pytest.raises(tdpl.EvaluationError, match="not complements"):
        tdpl.evaluate(tdpl.PARK, vector)


def test_park_with_one_pair_gated_backwards_joins_a_and_p():
    outputs = dict(tdpl.PARK.outputs)
    outputs["Y"] = (Branch("A", (pair("SLEEPN", "SLEEP"),)), Branch("P", (pair("SLEEPN", "SLEEP"),)))
    backwards = Network(outputs, {}, tdpl.PARK.complements, tdpl.PARK.binary_pins)
    vector = {"A": 0, "AN": 2, "P": 2, "PN": 0, "SLEEP": 0, "SLEEPN": 2}
    with pytest.raises(tdpl.ConflictError, match="output Y"):
        tdpl.evaluate(backwards, vector)


def test_mul3_is_the_product_mod_3_and_its_complement():
    table = tdpl.truth_table("axt_mul3_1")
    assert [(inputs["A"], inputs["B"]) for inputs, _ in table] == [(a, b) for a in range(3) for b in range(3)]
    for inputs, outputs in table:
        product = inputs["A"] * inputs["B"] % 3
        assert outputs == {"Y": product, "YN": 2 - product}


def test_mul3_b_drives_literals_only():
    sources = {branch.source for branches in tdpl.MUL3.outputs.values() for branch in branches}
    assert sources == {0, 1, 2, "A", "AN"}
    gates = {device.gate for branches in tdpl.MUL3.outputs.values() for branch in branches
             for switch in branch.switches for device in tdpl.devices_of(switch)}
    assert gates <= set(tdpl.MUL3.literals)


def test_mul3_yn_is_the_complement_network_of_y():
    complement = tdpl.complement(tdpl.MUL3)
    for inputs, outputs in tdpl.network_table(complement, ("A", "B")):
        product = inputs["A"] * inputs["B"] % 3
        assert outputs == {"Y": 2 - product, "YN": product}


def test_mul3_one_path_per_output():
    for inputs in tdpl.vectors(("A", "B"), tdpl.DUAL_RAIL):
        for output, branches in tdpl.MUL3.outputs.items():
            on = [branch for branch in branches if tdpl.transmits(tdpl.MUL3, branch, inputs)]
            assert len(on) == 1, (output, inputs)


def test_mul3_eq16_has_two_paths():
    twice = []
    for inputs in tdpl.vectors(("A", "B"), tdpl.DUAL_RAIL):
        on = [branch for branch in tdpl.MUL3_EQ16.outputs["Y"] if tdpl.transmits(tdpl.MUL3_EQ16, branch, inputs)]
        if len(on) > 1:
            twice.append((inputs["A"], inputs["B"]))
        assert {tdpl.source_level(tdpl.MUL3_EQ16, branch.source, inputs) for branch in on} == \
            {inputs["A"] * inputs["B"] % 3}
    # (0, 0) and (0, 1) are the review's; the pass of B at A = 1 adds (1, 0) and (1, 1)
    assert twice == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_mul3_eq16_refused():
    with pytest.raises(tdpl.PathError, match="output Y at A=0 AN=2 B=0 BN=2: 2 paths conduct"):
        tdpl.network_table(tdpl.MUL3_EQ16, ("A", "B"))


def conducting(network, vector):
    return {output: [branch for branch in branches if tdpl.transmits(network, branch, vector)]
            for output, branches in network.outputs.items()}


@pytest.mark.parametrize("network", [tdpl.AND2N, tdpl.OR2N, tdpl.CYC1], ids=["and2n", "or2n", "cyc1"])
def test_one_path_per_output(network):
    inputs = ("A",) if network is tdpl.CYC1 else ("A", "B")
    for vector in tdpl.vectors(inputs, network.complements):
        assert all(len(paths) == 1 for paths in conducting(network, vector).values()), vector


def test_or2n_is_the_dual_of_the_one_path_and2n():
    assert tdpl.cell("axt_or2n_1").network == tdpl.nti_only(tdpl.dual(tdpl.AND2N))
    assert tdpl.OR2N.outputs["Y"][0] == Branch(2, (p("na"), p("pb")))
    assert tdpl.OR2N.outputs["YN"][0] == Branch(0, (n("pa"), n("nbn")))
    for inputs, outputs in tdpl.truth_table("axt_or2n_1"):
        high = max(inputs["A"], inputs["B"])
        assert outputs == {"Y": high, "YN": 2 - high}


def test_or2n_count_by_hand():
    # the one-path AND/NAND's 24: 8 pass devices a side with the series rail device, four 2-device literals
    assert tdpl.transistor_count("axt_or2n_1") == tdpl.count(tdpl.AND2N) == 24


def test_cyc1_is_the_cycling_function_and_its_complement():
    table = tdpl.read_table(FIXTURES / "synthesis_table2.csv")
    result = tdpl.truth_table("axt_cyc1_1")
    assert [outputs["Y"] for _, outputs in result] == [row["x (+) 1"] for row in table.rows]
    assert all(outputs["YN"] == 2 - outputs["Y"] for _, outputs in result)
    assert tdpl.complement(tdpl.CYC1).outputs["Y"] == tdpl.CYC1.outputs["YN"]


def test_cyc1_count_by_hand():
    # 5 pass devices a side (a pair, two in series, one) and four 2-device literals
    assert tdpl.transistor_count("axt_cyc1_1") == 18


def test_cyc1_and_or2n_pass_no_ternary_gate():
    for name in ("axt_or2n_1", "axt_cyc1_1"):
        network = tdpl.cell(name).network
        tdpl.check_pass_gates(network)
        gates = {device.gate for branches in network.outputs.values() for branch in branches
                 for switch in branch.switches for device in tdpl.devices_of(switch)}
        assert gates <= set(network.literals), name


def test_unknown_cell():
    with pytest.raises(tdpl.EvaluationError, match="unknown cell 'axt_nokit_1'"):
        tdpl.truth_table("axt_nokit_1")
    with pytest.raises(tdpl.EvaluationError):
        tdpl.transistor_count("axt_nokit_1")


# TRANSMISSION AND UNION

def test_conflict():
    network = Network({"Y": (Branch(0, (n("A", 0.5),)), Branch(2, (p("A", 1.5),)))})
    assert tdpl.evaluate(network, {"A": 0}) == {"Y": 2}
    assert tdpl.evaluate(network, {"A": 2}) == {"Y": 0}
    with pytest.raises(tdpl.ConflictError, match="at A=1"):
        tdpl.evaluate(network, {"A": 1})


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0), (1, 2), (2, 1), ("A", 1), (1, "A")])
def test_conflict_in_both_orders(first, second):
    network = Network({"Y": (Branch(first, (n("A", 0.5),)), Branch(second, (n("A", 1.5),)))})
    with pytest.raises(tdpl.ConflictError, match="on at once"):
        tdpl.evaluate(network, {"A": 2})


# ONE PATH PER OUTPUT

OLD_AND2N = tdpl.AND2N_FIRST


def test_two_terms_to_one_level_refused():
    network = Network({"Y": (Branch(0, (n("A", 0.5),)), Branch(0, (n("A", 1.5),)), Branch(2, (p("A", 0.5),)))})
    assert tdpl.evaluate(network, {"A": 0}) == {"Y": 2}
    assert tdpl.evaluate(network, {"A": 1}) == {"Y": 0}
    with pytest.raises(tdpl.PathError, match=r"output Y at A=2: 2 paths conduct, \[0 through nfet A\], "
                                             r"\[0 through nfet A\]$"):
        tdpl.evaluate(network, {"A": 2})


def test_old_and2n_refused_at_0_2():
    vector = {"A": 0, "AN": 2, "B": 2, "BN": 0}
    with pytest.raises(tdpl.PathError) as refusal:
        tdpl.evaluate(OLD_AND2N, vector)
    message = str(refusal.value)
    assert message == ("output Y at A=0 AN=2 B=2 BN=0: 2 paths conduct, "
                       "[0 through nfet na], [A through pair nbn/pb]")
    assert "\n" not in message
    assert not isinstance(refusal.value, tdpl.ConflictError)


def test_old_and2n_refused_by_truth_table(monkeypatch):
    monkeypatch.setitem(tdpl.CELLS, "axt_and2n_1", tdpl.Cell("axt_and2n_1", ("A", "B"), OLD_AND2N))
    with pytest.raises(tdpl.PathError, match="output Y at A=0 AN=2 B=2 BN=0"):
        tdpl.truth_table("axt_and2n_1")


def test_one_path_and2n_has_one_path_at_every_vector():
    for vector in tdpl.vectors(("A", "B"), tdpl.DUAL_RAIL):
        for output, branches in tdpl.AND2N.outputs.items():
            on = [branch for branch in branches if tdpl.transmits(tdpl.AND2N, branch, vector)]
            assert len(on) == 1, (output, vector)


def test_one_path_and2n_series_devices():
    assert tdpl.AND2N.outputs["Y"][0] == Branch(0, (n("na"), n("pb")))
    assert tdpl.AND2N.outputs["YN"][0] == Branch(2, (p("pa"), p("nbn")))
    assert tdpl.evaluate(tdpl.AND2N, {"A": 0, "AN": 2, "B": 2, "BN": 0}) == {"Y": 0, "YN": 2}


def test_transmission_pair_is_one_switch():
    # both devices of the pair conduct at A=1 with the literal at 2, and that is still one path
    network = Network({"Y": (Branch("A", (pair("nbn", "pb"),)), Branch(0, (n("pb"),)))},
                      {"nbn": Literal("nti", "BN"), "pb": Literal("not", "nbn")}, tdpl.DUAL_RAIL)
    vector = {"A": 1, "AN": 1, "B": 2, "BN": 0}
    switch = network.outputs["Y"][0].switches[0]
    assert all(tdpl.conducts(network, device, vector) for device in tdpl.devices_of(switch))
    assert tdpl.evaluate(network, vector) == {"Y": 1}


def test_paper_and2n_refused_at_0_2():
    with pytest.raises(tdpl.PathError, match=r"output Y at A=0 AN=2 B=2 BN=0: 2 paths conduct, "
                                             r"\[0 through nfet na\], \[A through pfet pb\]"):
        tdpl.evaluate(tdpl.AND2N_NO_PARTNERS, {"A": 0, "AN": 2, "B": 2, "BN": 0})


def test_conflict_is_a_path_error():
    assert issubclass(tdpl.ConflictError, tdpl.PathError)
    assert issubclass(tdpl.PathError, tdpl.EvaluationError)


def test_dual_rail_cells_and_pass_inputs():
    assert tdpl.dual_rail_cells() == ["axt_and2n_1", "axt_cyc1_1", "axt_or2n_1", "axt_park_1"]
    assert tdpl.pass_inputs("axt_and2n_1") == ("A", "B")
    assert tdpl.pass_inputs("axt_park_1") == ("A", "P")
    assert tdpl.pass_inputs("axt_or2n_1") == ("A", "B")
    assert tdpl.pass_inputs("axt_cyc1_1") == ()
    assert tdpl.pass_inputs("axt_nti_1") == ()
    assert tdpl.pass_inputs("axt_mul3_1") == ("A",)


def test_high_impedance():
    network = Network({"Y": (Branch(2, (p("A", 0.5),)), Branch(0, (n("A", 1.5),)))})
    assert tdpl.evaluate(network, {"A": 0}) == {"Y": 2}
    with pytest.raises(tdpl.HighImpedanceError, match="Y floats at A=1"):
        tdpl.evaluate(network, {"A": 1})


def test_errors_are_value_errors():
    assert issubclass(tdpl.ConflictError, ValueError)
    assert issubclass(tdpl.HighImpedanceError, tdpl.EvaluationError)
    assert issubclass(tdpl.PartnerError, tdpl.EvaluationError)


@pytest.mark.parametrize("threshold, on", [(0.5, [False, True, True]), (1.5, [False, False, True])])
def test_nfet_threshold_is_high_acting(threshold, on):
    network = Network({"Y": ()})
    assert [tdpl.conducts(network, n("A", threshold), {"A": level}) for level in range(3)] == on
    assert [tdpl.conducts(network, p("A", threshold), {"A": level}) for level in range(3)] == [not x for x in on]


# MALFORMED NETWORKS

@pytest.mark.parametrize("network, message", [
    (Network({"Y": (Branch(0, (n("A"),)),)}), "ternary pin A has no threshold"),
    (Network({"Y": (Branch(3, ()),)}), "source level 3"),
    (Network({"Y": (Branch(0, (n("A", 1.0),)),)}), "threshold 1.0"),
    (Network({"Y": (Branch(0, (tdpl.Device("x", "A", 0.5),)),)}), "device kind 'x'"),
    (Network({"Y": (Branch(0, (n("q"),)),)}, {"q": Literal("not", "A")}), "A is not a literal"),
    (Network({"Y": (Branch(0, (n("q"),)),)}, {"q": Literal("not", "q")}), "defined through itself"),
    (Network({"Y": ()}), "Y has no branches"),
    (Network({}), "no outputs"),
    (Network({"Y": ((0, ()),)}), "is not a Branch"),
    (Network({"Y": [Branch(0)]}), "Y has no branches"),
    (Network({"Y": (Branch(0, (tdpl.Pair(p("na"), n("na")),)),)}, {"na": Literal("nti", "A")}),
     "one n and one p"),
    (Network({"Y": (Branch(0, (tdpl.Pair(n("na"), n("na")),)),)}, {"na": Literal("nti", "A")}),
     "one n and one p"),
    (Network({"Y": (Branch(0, (tdpl.Pair(p("na"), p("na")),)),)}, {"na": Literal("nti", "A")}),
     "one n and one p"),
    (Network({"Y": (Branch(0, (n("q"),)),)}, {"q": ("nti", "A")}), "is not a Literal"),
    (Network({"Y": (Branch("q", (n("q"),)),)}, {"q": Literal("nti", "A")}), "literal q used as a source"),
    ({"Y": (Branch(0),)}, "is not a Network"),
])
def test_malformed_network(network, message):
    with pytest.raises(tdpl.EvaluationError, match=message):
        tdpl.evaluate(network, {"A": 0})


def test_unused_literal_refused():
    network = Network(tdpl.NTI.outputs, {"na": Literal("nti", "A")})
    with pytest.raises(tdpl.EvaluationError, match="literal na gates nothing"):
        tdpl.count(network)


def test_rails_that_are_not_complements_refused():
    with pytest.raises(tdpl.EvaluationError, match="AN=2 are not complements"):
        tdpl.evaluate(tdpl.AND2N, {"A": 1, "AN": 2, "B": 0, "BN": 2})


def test_missing_input_level():
    with pytest.raises(tdpl.EvaluationError, match="no level given for pin A"):
        tdpl.evaluate(tdpl.NTI, {})
    with pytest.raises(tdpl.EvaluationError, match="pin A at 3"):
        tdpl.evaluate(tdpl.NTI, {"A": 3})


# PARTNERS

def test_rail_gated_partner_refused():
    network = Network(
        {"Y": (Branch(0, (n("na"),)), Branch("A", (pair("B", "pb"),)))},
        {"na": Literal("nti", "A"), "pb": Literal("pti", "B")},
        tdpl.DUAL_RAIL,
    )
    with pytest.raises(tdpl.PartnerError, match="nfet gated by ternary signal B"):
        tdpl.evaluate(network, {"A": 1, "AN": 1, "B": 2, "BN": 0})


def test_literal_gated_partner_passes():
    network = Network(
        {"Y": (Branch(0, (n("na"),)), Branch("A", (pair("nb", "pb"),)), Branch(2, (p("nb"), p("pa"))))},
        {"na": Literal("nti", "A"), "pa": Literal("not", "na"), "pb": Literal("pti", "B"),
         "nb": Literal("not", "pb")},
        tdpl.DUAL_RAIL,
    )
    tdpl.check_pass_gates(network)


def test_rail_gated_pass_device_refused_in_a_cell():
    network = Network({"Y": (Branch("A", (n("B", 1.5),)), Branch(0, (p("B", 1.5),)))}, {}, tdpl.DUAL_RAIL)
    assert tdpl.evaluate(network, {"A": 1, "AN": 1, "B": 2, "BN": 0}) == {"Y": 1}
    with pytest.raises(tdpl.PartnerError, match="pass nfet on A is gated by ternary signal B"):
        tdpl.check_pass_gates(network)


# COMPLEMENT, DUAL AND COUNT

def test_complement_of_and_by_hand():
    # Y of the single-device AND, with each device kind swapped and each signal inverted
    and_only = Network({"Y": tdpl.AND2N_NO_PARTNERS.outputs["Y"]}, tdpl.AND2N_LITERALS, tdpl.DUAL_RAIL)
    expected = (
        Branch(2, (p("pa"),)),
        Branch("AN", (n("nbn"),)),
        Branch("BN", (p("nbn"), p("na"))),
    )
    result = tdpl.complement(and_only)
    assert result.outputs["Y"] == expected
    assert result.literals == tdpl.AND2N_LITERALS
    assert result.outputs["Y"] == tdpl.AND2N_NO_PARTNERS.outputs["YN"]


def test_complement_adds_missing_inverse():
    network = Network({"Y": (Branch(0, (n("na"),)), Branch(2, (p("na"),)))}, {"na": Literal("nti", "A")})
    result = tdpl.complement(network)
    assert result.literals["na_bar"] == Literal("not", "na", 2)
    assert result.outputs["Y"] == (Branch(2, (p("na_bar"),)), Branch(0, (n("na_bar"),)))
    assert tdpl.count(result) == tdpl.count(network) + 2


def test_complement_of_single_rail_pin_refused():
    with pytest.raises(tdpl.EvaluationError, match="pin A has no complement"):
        tdpl.complement(tdpl.NTI)


def test_dual_of_nti_by_hand():
    assert tdpl.dual(tdpl.NTI).outputs == {"Y": (Branch(0, (n("A", 1.5),)), Branch(2, (p("A", 1.5),)))}
    assert levels_of(tdpl.network_table(tdpl.dual(tdpl.NTI), ("A",)), "Y") == [2, 2, 0]


def test_dual_of_and_is_or():
    result = tdpl.dual(tdpl.AND2N)
    assert result.literals["na"] == Literal("pti", "A")
    assert result.literals["pa"] == Literal("not", "na")
    assert result.outputs["Y"][0] == Branch(2, (p("na"), p("pb")))
    assert result.outputs["Y"][1] == Branch("A", (pair("pb", "nbn"),))
    for inputs, outputs in tdpl.network_table(result, ("A", "B")):
        high = max(inputs["A"], inputs["B"])
        assert outputs == {"Y": high, "YN": 2 - high}


def test_nti_only_dual_of_and():
    result = tdpl.nti_only(tdpl.dual(tdpl.AND2N))
    assert result.literals == {
        "na": Literal("not", "pa"), "pa": Literal("nti", "AN"),
        "nbn": Literal("not", "pb"), "pb": Literal("nti", "B"),
    }
    assert tdpl.count(result) == tdpl.count(tdpl.AND2N)
    for inputs, outputs in tdpl.network_table(result, ("A", "B")):
        assert outputs["Y"] == max(inputs["A"], inputs["B"])


def test_nti_only_adds_an_inverter_where_needed():
    network = Network({"Y": (Branch(2, (p("q"),)), Branch(0, (n("q"),)))}, {"q": Literal("pti", "A")},
                      tdpl.rails(("A", "AN")))
    result = tdpl.nti_only(network)
    assert result.literals == {"q": Literal("not", "q_bar"), "q_bar": Literal("nti", "AN")}
    assert tdpl.count(result) == tdpl.count(network) + 2
    assert column_of(result) == [0, 0, 2]


def test_dual_rail_cells_use_nti_literals_only():
    for name, cell in tdpl.CELLS.items():
        assert all(literal.function != "pti" for literal in cell.network.literals.values()), name


def test_count_by_hand():
    # 4 pass devices for AND, 4 for NAND, four 2-device literals: 8 + 8 = 16
    assert tdpl.count(tdpl.AND2N_NO_PARTNERS) == 16
    # partners add 1 on the A path and 2 on the B path of each output, and one path per output adds a
    # series device to each rail term: 16 + 2 * 3 + 2 = 24
    assert tdpl.transistor_count("axt_and2n_1") == 24
    assert tdpl.transistor_count("axt_nti_1") == 2
    # mul3 a side: 1 rail device, 4 on the A pair, 2 + 3 from the rails at B = 2, 4 on the VMID pairs,
    # so 14; twice that and four literals of an NTI and an inverter: 28 + 16 = 44
    assert tdpl.transistor_count("axt_mul3_1") == 44


# PAPER TABLES

def column_of(network, pin="A", output="Y"):
    return [outputs[output] for _, outputs in tdpl.network_table(network, (pin,))]


def test_synthesis_table1_literals():
    table = tdpl.read_table(FIXTURES / "synthesis_table1.csv")
    assert table.inputs == ("X",)
    assert table.outputs == ("0x0", "0x0_bar", "2x2", "2x2_bar")
    expected = {
        "0x0": column_of(tdpl.UNARY["0x0"]),
        "0x0_bar": column_of(tdpl.complement(tdpl.UNARY["0x0"])),
        "2x2": column_of(tdpl.UNARY["2x2"]),
        "2x2_bar": column_of(tdpl.complement(tdpl.UNARY["2x2"])),
    }
    for head, levels in expected.items():
        assert [row[head] for row in table.rows] == levels, head


def test_synthesis_table1_against_literal_generators():
    table = tdpl.read_table(FIXTURES / "synthesis_table1.csv")
    literals = {"nti": Literal("nti", "A"), "pti": Literal("pti", "A")}
    network = Network({"Y": (Branch(0, ()),)}, literals)
    for row in table.rows:
        assert tdpl.literal_level(network, "nti", {"A": row["X"]}) == row["0x0"]
        assert tdpl.literal_level(network, "pti", {"A": row["X"]}) == row["2x2_bar"]
    assert levels_of(tdpl.truth_table("axt_nti_1"), "Y") == [row["0x0"] for row in table.rows]
    assert levels_of(tdpl.truth_table("axt_pti_1"), "Y") == [row["2x2_bar"] for row in table.rows]


def test_synthesis_table2_unary_functions():
    table = tdpl.read_table(FIXTURES / "synthesis_table2.csv")
    assert table.outputs == ("x (+) 1", "x (+) 2", "x + 1", "x - 1")
    for head in table.outputs:
        assert [row[head] for row in table.rows] == column_of(tdpl.UNARY[head]), head


def test_unary_duals_as_the_paper_pairs_them():
    for function, partner in (("x (+) 1", "x (+) 2"), ("x + 1", "x - 1")):
        assert column_of(tdpl.dual(tdpl.UNARY[function])) == column_of(tdpl.UNARY[partner])
        assert column_of(tdpl.dual(tdpl.UNARY[partner])) == column_of(tdpl.UNARY[function])


def outputs_through_literals(network, vector):
    # Y0, Y1 and Y2 of the gates paper: NTI, 2 - x and PTI of the min or max output
    level = tdpl.evaluate(network, vector)["Y"]
    return {
        "Y0": tdpl.evaluate(tdpl.NTI, {"A": level})["Y"],
        "Y1": tdpl.evaluate(network, vector)["YN"],
        "Y2": tdpl.evaluate(tdpl.PTI, {"A": level})["Y"],
    }


@pytest.mark.parametrize("fixture, network", [
    ("gates_table1.csv", tdpl.AND2N),
    ("gates_table2.csv", tdpl.dual(tdpl.AND2N)),
])
def test_gates_nand_and_nor_tables(fixture, network):
    table = tdpl.read_table(FIXTURES / fixture)
    assert table.inputs == ("X1", "X2") and table.outputs == ("Y0", "Y1", "Y2")
    assert len(table.rows) == 9
    for row in table.rows:
        vector = {"A": row["X1"], "AN": 2 - row["X1"], "B": row["X2"], "BN": 2 - row["X2"]}
        assert outputs_through_literals(network, vector) == {key: row[key] for key in table.outputs}, row


# FIXTURE READER

def test_missing_fixture(tmp_path):
    with pytest.raises(tdpl.TableError, match="does not exist"):
        tdpl.read_table(tmp_path / "gates_table1.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "marker"),
    (lambda lines: lines[:5], "rows do not run over every input vector"),
    (lambda lines: lines[:6] + [lines[7], lines[6]] + lines[8:], "rows do not run over every input vector"),
    (lambda lines: lines[:3] + ["0,2,2,2"] + lines[4:], "4 values for 5 columns"),
    (lambda lines: lines[:3] + ["0,1,2,2,3"] + lines[4:], "not 0, 1 or 2"),
    (lambda lines: lines[:3] + ["0,1,2,2,"] + lines[4:], "not 0, 1 or 2"),
    (lambda lines: lines[:1] + ["X1,X2,Y0,Y0,Y2"] + lines[2:], "repeated column head"),
    (lambda lines: lines[:1] + ["Y0,X2,X1,Y1,Y2"] + lines[2:], "needs input columns"),
    (lambda lines: lines[:2], "no rows"),
    (lambda lines: [], "marker"),
])
def test_garbled_fixture(tmp_path, change, message):
    lines = (FIXTURES / "gates_table1.csv").read_text().splitlines()
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(tdpl.TableError, match=message):
        tdpl.read_table(path)


# TABLE CUTTER

def cut(paper, number, out):
    return subprocess.run([sys.executable, str(CUTTER), str(paper), str(number), str(out)],
                          capture_output=True, text=True)


def test_cutter_layouts(tmp_path):
    expected = {
        1: ["X,0x0,0x0_bar", "0,2,0", "1,0,2", "2,0,2"],
        2: ["x,x (+) 1,x - 1", "0,1,0", "1,2,0", "2,0,1"],
        3: ["X1,X2,Y0"] + [f"{a},{b},{max(a, b)}" for a in range(3) for b in range(3)],
    }
    for number, lines in expected.items():
        out = tmp_path / f"table{number}.csv"
        result = cut(CASES / "layouts.md", number, out)
        assert result.returncode == 0, result.stderr
        text = out.read_text().splitlines()
        assert text[0] == (f"# Generated by `python scripts/cut_tables.py PAPER {number} table{number}.csv` "
                           f"from \"Layout cases for the table cutter\", Table {number}; do not edit.")
        assert text[1:] == lines
        assert tdpl.read_table(out).rows


@pytest.mark.parametrize("paper, number, message", [
    ("synthesis_table2_short.md", 2, "14 values do not fill rows of 5"),
    ("synthesis_table1_no_heads.md", 1, "no column heads"),
    ("gates_table1_short_row.md", 1, "4 values, not 5"),
    ("gates_table2_letter.md", 2, "ending after 5 of 9 at line 13: '1 2 O 0 0'"),
    ("layouts.md", 4, "no column heads"),
    ("layouts.md", 5, "no caption for Table 5"),
    ("absent.md", 1, "does not exist"),
])
def test_cutter_refuses_garbled_copy(tmp_path, paper, number, message):
    out = tmp_path / "table.csv"
    result = cut(CASES / paper, number, out)
    assert result.returncode == 1
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ("0\t2\t0\n1\t0\t2", "0\t2\t0\n1\t0\t7", "'7' is not a level"),
    ("\n1\t1\t1\n", "\n1\t1\t1\t1\n", "4 values, not 3"),
    ("\n 0\n 1\n 0\n", "\n 0 1\n 1\n 0\n", "unreadable row"),
    ("X\t0 x <sup>0</sup>\t0 x <sup>0</sup>", "X\t0 x <sup>0</sup>\t2x2\t0 x <sup>0</sup>", "appears twice"),
    ("X_1\tX_2\tY_0", "X_1\tX_2", "no output columns"),
    ("TABLE 4", "Table 1 Again", "2 captions"),
    ("0\t2\t0\n1\t0\t2", "1\t2\t0\n1\t0\t2", "row 1: inputs 1, not 0"),
])
def test_cutter_refuses_garbled_layout(tmp_path, old, new, message):
    text = (CASES / "layouts.md").read_text()
    assert old in text
    paper = tmp_path / "paper.md"
    paper.write_text(text.replace(old, new, 1))
    number = {"4 values, not 3": 3, "no output columns": 3, "unreadable row": 2}.get(message, 1)
    out = tmp_path / "table.csv"
    result = cut(paper, number, out)
    assert result.returncode == 1, result.stdout
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("extra, found", [(3, True), (4, False)])
def test_cutter_header_search_limit(tmp_path, extra, found):
    # one unreadable line already sits between the caption and the heads
    line = "Unreadable line above the heads\n"
    paper = tmp_path / "paper.md"
    paper.write_text((CASES / "layouts.md").read_text().replace(line, line * (1 + extra)))
    out = tmp_path / "table.csv"
    result = cut(paper, 1, out)
    assert (result.returncode == 0) == found, result.stderr
    assert out.exists() == found


def test_cutter_unwritable_output(tmp_path):
    result = cut(CASES / "layouts.md", 1, tmp_path)
    assert result.returncode == 1
    assert "cannot write" in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_cutter_usage_error_is_one_line(tmp_path):
    result = cut(CASES / "layouts.md", "one", tmp_path / "table.csv")
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


def test_spare_outputs_follow_its_tied_inputs():
    table = tdpl.truth_table("axt_spare_1")
    assert table == [({}, {"NY": 2, "PY": 2, "Y": 0, "YN": 2})]
    assert tdpl.evaluate(tdpl.AND2N, tdpl.SPARE_AND_INPUTS) == {"Y": 0, "YN": 2}
