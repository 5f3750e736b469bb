import importlib.util
from pathlib import Path

import pytest

from axtern import count, levels, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("and2n_sizing", ROOT / "benches" / "and2n" / "sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

VDD = 1.6
VMID = 0.737


def volts(level):
    return {0: 0.0, 1: VMID, 2: VDD}[level]


def waves(changes=None, step_ns=0.5):
    """Ideal outputs for every segment, sampled every step_ns; changes[(segment, column)] replaces
    the output after the input step with a function of the time since the step."""
    changes = changes or {}
    rows = []
    for number, (preset, vector) in enumerate(sizing.SEGMENTS):
        start = number * sizing.SEGMENT_NS
        step = start + sizing.PRESET_NS + sizing.RAMP_NS / 2
        samples = int(sizing.SEGMENT_NS / step_ns)
        for index in range(samples):
            time = start + index * step_ns
            values = []
            for column, output in ((1, "Y"), (2, "YN")):
                levels = preset if time < step else vector
                level = min(levels) if output == "Y" else 2 - min(levels)
                value = volts(level)
                if time >= step and (number, column) in changes:
                    value = changes[(number, column)](time - step)
                values.append(value)
            rows.append((time * 1e-9, values[0], values[1], 0.0, 0.0))
    return rows


def segment_of(preset, vector):
    return sizing.SEGMENTS.index((preset, vector))


def test_deck_is_current():
    assert sizing.DECK.read_text() == sizing.deck_text()


def test_ideal_outputs_meet_the_rule():
    worst, edges = sizing.judge(waves(), VDD, VMID)
    assert worst["swing_pct"] == pytest.approx(0.0)
    assert sizing.meets_rule(worst, edges)
    assert len(edges) == 6


@pytest.mark.parametrize("error_pct, meets", [(9.9, True), (10.1, False)])
def test_swing_just_inside_and_past_the_rule(error_pct, meets):
    number = segment_of((0, 0), (1, 1))
    high = VMID + error_pct / 100 * VDD
    worst, edges = sizing.judge(waves({(number, 1): lambda t: high}), VDD, VMID)
    assert worst["swing_pct"] == pytest.approx(error_pct)
    assert worst["vector"] == ((0, 0), (1, 1), "Y")
    assert sizing.meets_rule(worst, edges) is meets


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_swing_in_both_orders(first, second):
    one = segment_of((0, 0), (1, 1))
    two = segment_of((0, 0), (1, 2))
    changes = {(one, 1): lambda t: VMID + first / 100 * VDD,
               (two, 1): lambda t: VMID + second / 100 * VDD}
    worst, _ = sizing.judge(waves(changes), VDD, VMID)
    assert worst["swing_pct"] == pytest.approx(5.0)
    assert worst["vector"][1] == ((1, 2) if second > first else (1, 1))


# HAND CALCULATION
# Y falls linearly from VDD to VMID in 6 ns after the input step. It enters the band
# VMID + 0.16 V when VDD - (VDD - VMID) t / 6 = VMID + 0.16, that is t = 6 (1 - 0.16 / 0.863).
def test_fall_to_vmid_against_hand_calculation():
    number = segment_of((2, 2), (2, 1))
    ramp = lambda t: max(VMID, VDD - (VDD - VMID) * t / 6.0)
    worst, edges = sizing.judge(waves({(number, 1): ramp}, step_ns=0.01), VDD, VMID)
    delay = next(delay for output, preset, vector, delay in edges
                 if output == "Y" and vector == (2, 1))
    assert delay == pytest.approx(6.0 * (1 - 0.16 / (VDD - VMID)), abs=0.02)


# HAND CALCULATION
# With the same ramp, Y is VDD - 0.863 * 3 / 6 = 1.1685 V three nanoseconds after the step, which is
# (1.1685 - 0.737) / 1.6 = 26.97% of VDD from VMID; after 7 ns it has settled.
def test_swing_after_a_short_hold_against_hand_calculation():
    number = segment_of((2, 2), (2, 1))
    ramp = lambda t: max(VMID, VDD - (VDD - VMID) * t / 6.0)
    rows = waves({(number, 1): ramp}, step_ns=0.01)
    assert sizing.swing_after(rows, VDD, VMID, 3.0) == pytest.approx(26.97, abs=0.1)
    assert sizing.swing_after(rows, VDD, VMID, 7.0) == pytest.approx(0.0, abs=1e-9)


def test_unsettled_edge_fails_the_rule():
    number = segment_of((2, 2), (2, 1))
    worst, edges = sizing.judge(waves({(number, 1): lambda t: 1.2}), VDD, VMID)
    assert None in [delay for *_, delay in edges]
    assert not sizing.meets_rule(worst, edges)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0 0.1 0.0 1.6 0.0 0.0 0.0 0.0\n 1e-10 0.1 1e-10 x 1e-10 0 1e-10 0\n")
    with pytest.raises(spice.SpiceError, match="garbled"):
        sizing.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        sizing.read_waves(tmp_path / "absent.txt")


# NETWORKS
@pytest.mark.parametrize("attempt, transistors", [("full", 24), ("no_y_b_p", 22), ("no_partners_b", 20),
                                                  ("paper", 18)])
def test_attempt_transistor_counts(attempt, transistors):
    text = sizing.netlist_text(attempt)
    assert count.count(count.read_netlist(text, attempt), "axt_and2n_1", attempt) == transistors


def test_nand_is_the_complement_of_the_and():
    inverse = {"na": "pa", "pa": "na", "nbn": "pb", "pb": "nbn", "A": "AN", "B": "BN", "VGND": "VPWR",
               "Y": "YN", "inner": "inner", "n": "p", "p": "n"}
    ends = lambda node: node if node in inverse or node in inverse.values() else "inner"
    devices = sizing.pass_devices(sizing.WIDE, set())
    nand = sorted((kind, ends(drain), gate, ends(source)) for name, kind, drain, gate, source, *_ in devices
                  if name.startswith("yn_"))
    expected = sorted(tuple(inverse[item] for item in (kind, ends(drain), gate, ends(source)))
                      for name, kind, drain, gate, source, *_ in devices if name.startswith("y_"))
    assert len(nand) == 7
    assert nand == expected


def test_dropped_partner_leaves_one_device():
    full = {name for name, *_ in sizing.pass_devices(sizing.WIDE, set())}
    fewer = {name for name, *_ in sizing.pass_devices(sizing.WIDE, sizing.Y_B_P)}
    assert full - fewer == {"y_b_p1", "y_b_p2"}


def test_nti_sizes_come_from_the_levels_study():
    nti = levels.literals()["nti"]
    devices = {name: rest for name, *rest in sizing.literal_devices(sizing.NARROW)}
    for literal, pin in (("na", "A"), ("nbn", "BN")):
        assert devices[f"up_{literal}"] == ["p", literal, pin, "VPWR", nti.up.w, nti.up.l, nti.up.fingers]
        assert devices[f"down_{literal}"] == ["n", literal, pin, "VGND", nti.down.w, nti.down.l,
                                              nti.down.fingers]
    deck = sizing.deck_text()
    assert f"{nti.down.model} {sizing.size_text(nti.down.w, nti.down.l, nti.down.fingers)}" in deck


def test_record_marker_names_the_command():
    args = sizing.argparse.Namespace(attempt="paper", netlist=None, corners=",".join(sizing.CORNERS))
    line = sizing.marker(args)
    assert line.startswith("Generated by `python benches/and2n/sizing.py paper` from ")
    assert line.endswith("; do not edit.")
