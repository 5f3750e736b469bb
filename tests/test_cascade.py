from pathlib import Path

import pytest

from axtern import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cascade" / "cascade.sp"
VDD = 1.6
VMID = 0.7

# Each literal is replaced by a source whose output moves with its input, so the deck's
# reading is tested without the models.
STUBS = """
.subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y
bout Y 0 v = {nti_base} + {nti_slope} * (v(A) - {vmid})
.ends
.subckt axt_pti_1 A VGND VMID VNB VPB VPWR Y
bout Y 0 v = {pti_base} + {pti_slope} * (v(A) - {vmid})
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
bout Y 0 v = {pair_base} + {pair_slope} * v(A)
.ends
"""


def cascade(tmp_path, nti_base=0.0, nti_slope=0.0, pti_base=VDD, pti_slope=0.0,
            pair_base=VDD, pair_slope=0.0):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "cascade.sp"
    deck.write_text(f"{title}\n.include corner.spice\n{body}")
    params = {"vdd": VDD, "vmid": VMID, "nti_base": nti_base, "nti_slope": nti_slope,
              "pti_base": pti_base, "pti_slope": pti_slope, "pair_base": pair_base,
              "pair_slope": pair_slope}
    header = "".join(f".param {name} = {value!r}\n" for name, value in params.items()) + STUBS
    return spice.run(deck, tmp_path / "run", header, expect=("cascade_wrong", "cascade_err_pct"))


def test_right_literals(tmp_path):
    figures = cascade(tmp_path)
    assert figures["cascade_wrong"] == 0
    assert figures["cascade_err_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset, wrong", [(0.001, 2), (-0.001, 0)])
def test_nti_at_the_limit(tmp_path, offset, wrong):
    figures = cascade(tmp_path, nti_base=0.1 * VDD + offset)
    assert figures["cascade_wrong"] == wrong
    assert figures["cascade_err_pct"] == pytest.approx((0.1 * VDD + offset) / VDD * 100)


@pytest.mark.parametrize("offset, wrong", [(-0.001, 2), (0.001, 0)])
def test_pti_at_the_limit(tmp_path, offset, wrong):
    figures = cascade(tmp_path, pti_base=0.9 * VDD + offset)
    assert figures["cascade_wrong"] == wrong
    assert figures["cascade_err_pct"] == pytest.approx((0.1 * VDD - offset) / VDD * 100)


@pytest.mark.parametrize("offset, wrong", [(-0.001, 2), (0.001, 0)])
def test_dual_rail_pti_at_the_limit(tmp_path, offset, wrong):
    figures = cascade(tmp_path, pair_base=0.9 * VDD + offset)
    assert figures["cascade_wrong"] == wrong
    assert figures["cascade_err_pct"] == pytest.approx((0.1 * VDD - offset) / VDD * 100)


@pytest.mark.parametrize("slope", [0.25, -0.25])
def test_worst_nti_input_in_both_orders(tmp_path, slope):
    # Inputs at VMID -+ 0.16 V put the two NTI outputs at 0.10 and 0.18 V.
    figures = cascade(tmp_path, nti_base=0.14, nti_slope=slope)
    assert figures["cascade_wrong"] == 1
    assert figures["cascade_err_pct"] == pytest.approx(0.18 / VDD * 100)


@pytest.mark.parametrize("errors", [(0.08, 0.10, 0.12), (0.12, 0.10, 0.08), (0.08, 0.12, 0.10)])
def test_worst_literal_kind_in_every_order(tmp_path, errors):
    nti_error, pti_error, pair_error = errors
    figures = cascade(tmp_path, nti_base=nti_error, pti_base=VDD - pti_error,
                      pair_base=VDD - pair_error)
    assert figures["cascade_err_pct"] == pytest.approx(0.12 / VDD * 100)
