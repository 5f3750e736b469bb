import itertools
import os
import stat

import pytest

from axtern import chain, tdpl
from axtern.tdpl import Cell

VDD = 1.8
VMID = 0.8048
LIMIT_V = 0.1 * VDD
PORTS = {
    "axt_and2n_1": ["A", "AN", "B", "BN", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y", "YN"],
    "axt_nti_1": ["A", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y"],
    "axt_park_1": ["A", "AN", "P", "PN", "SLEEP", "SLEEPN", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y", "YN"],
    "axt_or2n_1": ["A", "AN", "B", "BN", "VGND", "VMID", "VPWR", "Y", "YN"],
    "axt_cyc1_1": ["A", "AN", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y", "YN"],
    "axt_mul3_1": ["A", "AN", "B", "BN", "VGND", "VMID", "VPWR", "Y", "YN"],
}
NETLIST = "".join(f".subckt {name} {' '.join(ports)}\n.ends {name}\n" for name, ports in PORTS.items())
HEADER = f".param vdd = {VDD}\n.param vmid = {VMID}\n"


def write_links(tmp_path, text):
    path = tmp_path / "links.toml"
    path.write_text(text)
    return path


LINK = '[[link]]\ndriver = "axt_and2n_1"\ndriven = "axt_and2n_1"\n'
PARK_LINK = '[[link]]\ndriver = "axt_and2n_1"\ndriven = "axt_park_1"\n'


# LINKS

def test_committed_links():
    assert chain.read_links() == [chain.Link("axt_and2n_1", "axt_and2n_1"), chain.Link("axt_and2n_1", "axt_park_1"),
                                  chain.Link("axt_and2n_1", "axt_or2n_1"), chain.Link("axt_or2n_1", "axt_or2n_1"),
                                  chain.Link("axt_cyc1_1", "axt_and2n_1"), chain.Link("axt_and2n_1", "axt_cyc1_1")]


def test_cycling_cell_passes_nothing_so_its_link_makes_no_chain():
    assert tdpl.pass_inputs("axt_cyc1_1") == ()
    links = chain.read_links()
    assert not [case for case in chain.cases(links) if case.link.driven == "axt_cyc1_1"]
    assert len([case for case in chain.cases(links) if case.link.driver == "axt_cyc1_1"]) == 2 * 3 * 2


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("[[link]\n", "does not parse"),
    ("[other]\nx = 1\n", "must hold \\[\\[link\\]\\] tables"),
    ('[[link]]\ndriver = "axt_and2n_1"\n', "needs exactly driver and driven"),
    ('[[link]]\ndriver = "axt_nokit_1"\ndriven = "axt_and2n_1"\n', "'axt_nokit_1' is not a dual-rail cell"),
    ('[[link]]\ndriver = "axt_nti_1"\ndriven = "axt_and2n_1"\n', "'axt_nti_1' is not a dual-rail cell"),
    (LINK + LINK, "link 2 repeats"),
])
def test_bad_links_refused(tmp_path, text, message):
    path = tmp_path / "links.toml" if text is None else write_links(tmp_path, text)
    with pytest.raises(chain.ChainError, match=message):
        chain.read_links(path)


def test_dual_rail_cell_without_link_refused(tmp_path):
    with pytest.raises(chain.ChainError, match="no link drives axt_cyc1_1, axt_or2n_1$"):
        chain.read_links(write_links(tmp_path, LINK + PARK_LINK))
    others = "".join(LINK.replace('driven = "axt_and2n_1"', f'driven = "{name}"')
                     for name in ("axt_or2n_1", "axt_cyc1_1"))
    links = chain.read_links(write_links(tmp_path, LINK + PARK_LINK + others))
    assert len(chain.cases(links)) == 12 + 24 + 12


# CASES

def test_sequence_covers_every_ordered_change():
    changes = set(zip(chain.SEQUENCE, chain.SEQUENCE[1:]))
    assert changes == {(a, b) for a, b in itertools.product(range(3), repeat=2) if a != b}


def test_and2n_follows_on_a_with_b_at_2():
    stage, mapping = chain.follower("axt_and2n_1")
    assert stage == chain.Stage("axt_and2n_1", "A", (("B", 2),))
    assert mapping == {0: 0, 1: 1, 2: 2}


def test_and2n_cases():
    found = [case for case in chain.cases(chain.read_links()) if case.link == chain.Link("axt_and2n_1", "axt_and2n_1")]
    assert len(found) == 2 * 3 * 2
    labels = [case.label for case in found]
    assert "axt_and2n_1 to axt_and2n_1 on A B=2, 2 deep" in labels
    assert "axt_and2n_1 to axt_and2n_1 on B A=1, 3 deep" in labels
    assert all(case.source == chain.SEQUENCE for case in found)


def test_expected_levels_through_the_chain():
    case = next(case for case in chain.cases(chain.read_links())
                if case.label == "axt_and2n_1 to axt_and2n_1 on B A=1, 3 deep")
    steps = chain.expected(case)
    assert [outputs[1]["Y"] for outputs in steps] == list(chain.SEQUENCE)
    assert [outputs[2]["Y"] for outputs in steps] == [min(level, 1) for level in chain.SEQUENCE]
    assert all(outputs[2]["YN"] == 2 - outputs[2]["Y"] for outputs in steps)


# DECK

def test_deck_wires_each_stage_from_the_one_before():
    case = next(case for case in chain.cases(chain.read_links())
                if case.label == "axt_and2n_1 to axt_and2n_1 on B A=2, 2 deep")
    text, expect = chain.deck([case], PORTS, VDD, VMID)
    lines = text.splitlines()
    assert "x1_1 c1_s0_a c1_s0_an vpwr vgnd vgnd vmid vgnd vpwr vpwr c1_s1_y c1_s1_yn axt_and2n_1" in lines
    assert "x1_2 vpwr vgnd c1_s1_y c1_s1_yn vgnd vmid vgnd vpwr vpwr c1_s2_y c1_s2_yn axt_and2n_1" in lines
    assert "x1_y_load c1_s2_y vgnd vmid vgnd vpwr vpwr c1_s2_y_nti axt_nti_1" in lines
    assert "cc1_s2_yn c1_s2_yn 0 5f" in lines
    source = next(line for line in lines if line.startswith("vc1_in "))
    assert source.startswith("vc1_in c1_s0_a 0 pwl(0 0.0 1000n 0.0 1000.1n 0.8048 2000n 0.8048 2000.1n 1.8 ")
    assert len(expect) == len(chain.SEQUENCE) * 2 * 2 * 2
    assert f"tran 1n {len(chain.SEQUENCE) * chain.HOLD_NS}n 0 5n" in lines


# JUDGING

def reading(voltage, level=1, drift_mv=0.0):
    case = chain.cases(chain.read_links())[0]
    return chain.Reading(case, 1, 1, "Y", level, voltage, drift_mv)


@pytest.mark.parametrize("offset, wrong", [(-0.001, False), (0.001, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_swing_limit(offset, wrong, sign):
    voltage = VMID + sign * (LIMIT_V + offset)
    assert reading(voltage).wrong(VDD, VMID) is wrong


def test_wrong_level_counts():
    assert reading(0.0).wrong(VDD, VMID)
    assert reading(VDD, level=0).wrong(VDD, VMID)
    assert not reading(0.0, level=0).wrong(VDD, VMID)


def test_reading_text():
    assert reading(0.3944).text(VDD, VMID) == ("axt_and2n_1 to axt_and2n_1 on A B=0, 2 deep, driver 0 to 1: "
                                               "stage 1 Y at 0.3944 V reads none, expected 1, drift 0.00 mV")


def test_unsettled_output_counts():
    assert not reading(VMID, drift_mv=chain.DRIFT_LIMIT_MV - 0.01).wrong(VDD, VMID)
    assert reading(VMID, drift_mv=chain.DRIFT_LIMIT_MV + 0.01).wrong(VDD, VMID)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_each_output_once_and_takes_the_worst(order):
    found = [reading(VMID + 0.05), reading(0.3944, drift_mv=5.0), reading(VMID - 0.02)][::order]
    figures = chain.summary(found, VDD, VMID)
    assert figures["chain_wrong"] == 1
    assert figures["worst_error_mv"] == pytest.approx((VMID - 0.3944) * 1000)


def test_summary_of_nothing_refused():
    with pytest.raises(chain.ChainError, match="no chain outputs"):
        chain.summary([], VDD, VMID)


# RUNS WITH A STAND-IN NGSPICE

def figures_text(shift_v=0.0):
    """Printed figures of every case at the evaluator's levels, the first one moved by shift_v."""
    lines = []
    for case_index, case in enumerate(chain.cases(chain.read_links()), 1):
        for step, outputs in enumerate(chain.expected(case)):
            for stage_index, levels_by_output in enumerate(outputs, 1):
                for output, level in levels_by_output.items():
                    value = (0.0, VMID, VDD)[level]
                    if not lines:
                        value += shift_v
                    for kind in ("watch", "end"):
                        name = chain.figure_name(kind, case_index, step, stage_index, output)
                        lines.append(f"{name} = {value!r}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text(HEADER)
    for key, value in (("NETLIST", tmp_path / "cells.spice"), ("HEADER", tmp_path / "header.spice"),
                       ("DIR", folder), ("VDD", VDD), ("VMID", VMID), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def use(output, status=0):
        printed = tmp_path / "printed.txt"
        printed.write_text(output)
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {printed}\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return use


def test_stand_in_run_at_the_levels(signoff_run, capsys):
    signoff_run(figures_text())
    assert chain.main(["--signoff"]) == 0
    assert capsys.readouterr().out == "chain_wrong = 0\nworst_error_mv = 0\n"


def test_stand_in_run_just_past_the_limit(signoff_run, capsys):
    signoff_run(figures_text(shift_v=LIMIT_V + 0.001))
    assert chain.main(["--signoff"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "chain_wrong = 1"
    assert float(out[1].split("=")[1]) == pytest.approx(181.0)


def test_cases_split_into_decks_numbered_on(signoff_run, tmp_path):
    signoff_run(figures_text())
    assert chain.main(["--signoff"]) == 0
    count = len(chain.cases(chain.read_links()))
    decks = sorted((tmp_path / "run" / "chain").glob("chain*.sp"))
    assert len(decks) == -(-count // chain.CASES_PER_DECK) > 1
    second = (tmp_path / "run" / "chain" / "chain2.sp").read_text()
    first_case = chain.CASES_PER_DECK + 1
    assert f"vc{first_case}_in " in second and "vc1_in " not in second
    assert f"vc{first_case - 1}_in " not in second


@pytest.mark.parametrize("change, status, message", [
    (lambda text: text.replace(" = 0.0\n", " = 0.0.1\n", 1), 0, "does not parse"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", 0, "did not print end_72_6_3_yn"),
    (lambda text: "", 0, "did not print"),
    (lambda text: text + "Error: no such vector c1_s1_y\n", 0, "reported an error"),
    (lambda text: text, 1, "exited with status 1"),
])
def test_garbled_or_missing_output_fails(signoff_run, capsys, change, status, message):
    signoff_run(change(figures_text()), status)
    assert chain.main(["--signoff"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err and len(captured.err.strip().splitlines()) == 1


def test_netlist_without_a_cell_fails(signoff_run, tmp_path, capsys):
    signoff_run(figures_text())
    (tmp_path / "cells.spice").write_text(NETLIST.split(".ends axt_and2n_1\n")[1])
    assert chain.main(["--signoff"]) == 1
    assert "holds no .subckt axt_and2n_1" in capsys.readouterr().err


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert chain.main(["--signoff"]) == 1
    assert "not run by signoff" in capsys.readouterr().err
