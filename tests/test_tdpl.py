import pytest

from axtern import tdpl
from axtern.tdpl import Branch, Literal, Network, n, p, pair

DUAL_RAIL_A = tdpl.rails(("A", "AN"))


def levels_of(table, pin):
    return [outputs[pin] for _, outputs in table]


# CELLS

def test_cells_listed():
    assert set(tdpl.CELLS) == {"axt_nti_1", "axt_pti_1", "axt_tiem_1", "axt_and2n_1"}


def test_nti_and_pti():
    assert tdpl.truth_table("axt_nti_1") == [({"A": 0}, {"Y": 2}), ({"A": 1}, {"Y": 0}), ({"A": 2}, {"Y": 0})]
    assert levels_of(tdpl.truth_table("axt_pti_1"), "Y") == [2, 2, 0]


def test_tiem():
    assert tdpl.truth_table("axt_tiem_1") == [({}, {"TM": 1})]
    assert tdpl.transistor_count("axt_tiem_1") == 0


@pytest.mark.parametrize("network", [tdpl.AND2N, tdpl.AND2N_SINGLE], ids=["partners", "single"])
def test_and2n_is_min_and_its_complement(network):
    table = tdpl.network_table(network, ("A", "B"))
    assert len(table) == 9
    for inputs, outputs in table:
        assert inputs["AN"] == 2 - inputs["A"] and inputs["BN"] == 2 - inputs["B"]
        low = min(inputs["A"], inputs["B"])
        assert outputs == {"Y": low, "YN": 2 - low}


def test_and2n_vector_order():
    order = [(inputs["A"], inputs["B"]) for inputs, _ in tdpl.truth_table("axt_and2n_1")]
    assert order == [(a, b) for a in range(3) for b in range(3)]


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


def test_equal_sources_on_together_are_no_conflict():
    network = Network({"Y": (Branch(0, (n("A", 0.5),)), Branch(0, (n("A", 1.5),)), Branch(2, (p("A", 0.5),)))})
    assert tdpl.evaluate(network, {"A": 2}) == {"Y": 0}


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
])
def test_malformed_network(network, message):
    with pytest.raises(tdpl.EvaluationError, match=message):
        tdpl.evaluate(network, {"A": 0})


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
    and_only = Network({"Y": tdpl.AND2N_SINGLE.outputs["Y"]}, tdpl.AND2N_LITERALS, tdpl.DUAL_RAIL)
    expected = (
        Branch(2, (p("pa"),)),
        Branch("AN", (n("nbn"),)),
        Branch("BN", (p("nbn"), p("na"))),
    )
    result = tdpl.complement(and_only)
    assert result.outputs["Y"] == expected
    assert result.literals == tdpl.AND2N_LITERALS
    assert result.outputs["Y"] == tdpl.AND2N_SINGLE.outputs["YN"]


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
    assert result.outputs["Y"][0] == Branch(2, (p("na"),))
    assert result.outputs["Y"][1] == Branch("A", (pair("pb", "nbn"),))
    for inputs, outputs in tdpl.network_table(result, ("A", "B")):
        high = max(inputs["A"], inputs["B"])
        assert outputs == {"Y": high, "YN": 2 - high}


def test_count_by_hand():
    # 4 pass devices for AND, 4 for NAND, four 2-device literals: 8 + 8 = 16
    assert tdpl.count(tdpl.AND2N_SINGLE) == 16
    # partners add 1 on the A path and 2 on the B path of each output: 16 + 2 * 3 = 22
    assert tdpl.transistor_count("axt_and2n_1") == 22
    assert tdpl.transistor_count("axt_nti_1") == 2
