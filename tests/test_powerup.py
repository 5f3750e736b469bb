from pathlib import Path

import pytest

from axtern import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "powerup" / "powerup.sp"
VDD = 1.6
VMID = 0.7
FIGURES = ("powerup_wrong", "vmid_peak_ua", "vmid_before_ua", "vmid_with_ua", "vmid_after_ua")

# Ideal cells. The tie can draw a junction current while VMID is over VPWR (gj) or a current
# while VPWR is over VMID (gk), so each sequence can be made the worst in turn.
STUBS = """
.subckt axt_tiem_1 VGND VMID VNB VPB VPWR TM
btm TM 0 v = v(VMID) + {tie_offset}
bj VMID 0 i = {gj} * max(v(VMID) - v(VPWR), 0) + {gk} * max(v(VPWR) - v(VMID), 0)
.ends
.subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y
by Y 0 v = v(VPWR) * (v(A) < 0.3) + {nti_offset}
.ends
.subckt axt_pti_1 A VGND VMID VNB VPB VPWR Y
by Y 0 v = v(VPWR) * (v(A) < 1.2) + {pti_offset}
.ends
.subckt axt_conb_1 VGND VMID VNB VPB VPWR HI LO
bhi HI 0 v = v(VPWR) + {hi_offset}
blo LO 0 v = {lo_offset}
.ends
"""


def powerup(tmp_path, tie_offset=0.0, nti_offset=0.0, pti_offset=0.0, gj=0.0, gk=0.0, hi_offset=0.0,
            lo_offset=0.0):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "powerup.sp"
    deck.write_text(f"{title}\n.include corner.spice\n{body}")
    params = {"vdd": VDD, "vmid": VMID, "tie_offset": tie_offset, "nti_offset": nti_offset,
              "pti_offset": pti_offset, "gj": gj, "gk": gk, "hi_offset": hi_offset, "lo_offset": lo_offset}
    header = "".join(f".param {name} = {value!r}\n" for name, value in params.items()) + STUBS
    return spice.run(deck, tmp_path / "run", header, expect=FIGURES)


def test_ideal_cells_settle(tmp_path):
    figures = powerup(tmp_path)
    assert figures["powerup_wrong"] == 0
    assert figures["vmid_peak_ua"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("offset, wrong", [(0.161, 3), (0.159, 0), (-0.161, 3)])
def test_tie_at_the_swing_limit(tmp_path, offset, wrong):
    assert powerup(tmp_path, tie_offset=offset)["powerup_wrong"] == wrong


@pytest.mark.parametrize("offset, wrong", [(-0.161, 3), (-0.159, 0)])
def test_nti_high_output_at_the_swing_limit(tmp_path, offset, wrong):
    assert powerup(tmp_path, nti_offset=offset)["powerup_wrong"] == wrong


def test_nti_low_output_past_the_swing_limit(tmp_path):
    # Both NTIs whose output should be 0 read wrong in each of the three sequences.
    assert powerup(tmp_path, nti_offset=0.161)["powerup_wrong"] == 6


def test_pti_high_outputs_past_the_swing_limit(tmp_path):
    # The PTIs with inputs at 0 and at TM should give 2, in each of the three sequences.
    assert powerup(tmp_path, pti_offset=-0.161)["powerup_wrong"] == 6
    assert powerup(tmp_path, pti_offset=-0.159)["powerup_wrong"] == 0


def test_pti_low_output_past_the_swing_limit(tmp_path):
    assert powerup(tmp_path, pti_offset=0.161)["powerup_wrong"] == 3


@pytest.mark.parametrize("hi_offset, lo_offset, wrong", [
    (-0.161, 0.0, 3), (-0.159, 0.0, 0), (0.0, 0.161, 3), (0.0, 0.159, 0), (-0.161, 0.161, 6),
])
def test_level_ties_at_the_swing_limit(tmp_path, hi_offset, lo_offset, wrong):
    assert powerup(tmp_path, hi_offset=hi_offset, lo_offset=lo_offset)["powerup_wrong"] == wrong


def test_peak_from_vmid_before_vpwr(tmp_path):
    figures = powerup(tmp_path, gj=1e-4)
    assert figures["vmid_before_ua"] == pytest.approx(1e-4 * VMID * 1e6, rel=0.01)
    assert figures["vmid_peak_ua"] == pytest.approx(figures["vmid_before_ua"])
    assert figures["vmid_after_ua"] < 1e-3


def test_peak_from_vmid_after_vpwr(tmp_path):
    figures = powerup(tmp_path, gk=1e-4)
    assert figures["vmid_after_ua"] == pytest.approx(1e-4 * VDD * 1e6, rel=0.01)
    assert figures["vmid_peak_ua"] == pytest.approx(figures["vmid_after_ua"])
    assert figures["vmid_before_ua"] < figures["vmid_after_ua"]
