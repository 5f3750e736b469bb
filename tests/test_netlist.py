import os
import shutil
import subprocess
from pathlib import Path

import pytest

from axtern import cells, levels, tdpl

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist.sh"

MODELS = {"sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_m1",
          "sky130_fd_pr__diode_pw2nd_05v5"}
RAILS = {"VGND", "VMID", "VPWR"}

# Netlists read from the schematics once and kept as the expected result
KNOWN = {
    "axt_nti_1": {
        "ports": ["A", "VGND", "VMID", "VNB", "VPB", "VPWR", "Y"],
        "devices": [
            ("sky130_fd_pr__pfet_01v8_hvt", ["Y", "A", "VPWR", "VPB"]),
            ("sky130_fd_pr__nfet_01v8", ["Y", "A", "VGND", "VNB"]),
        ],
    },
    "axt_tiem_1": {
        "ports": ["VGND", "VMID", "VNB", "VPB", "VPWR", "TM"],
        "devices": [("sky130_fd_pr__res_generic_m1", ["VMID", "TM"])],
    },
    "axt_tap_1": {
        "ports": ["VGND", "VMID", "VPWR"],
        "devices": [],
    },
    "axt_conb_1": {
        "ports": ["VGND", "VMID", "VNB", "VPB", "VPWR", "HI", "LO"],
        "devices": [
            ("sky130_fd_pr__nfet_01v8", ["hold", "hold", "VGND", "VNB"]),
            ("sky130_fd_pr__pfet_01v8_hvt", ["HI", "hold", "VPWR", "VPB"]),
            ("sky130_fd_pr__pfet_01v8_hvt", ["LO", "HI", "VPWR", "VPB"]),
            ("sky130_fd_pr__nfet_01v8", ["LO", "HI", "VGND", "VNB"]),
        ],
    },
    "axt_decapm_4": {
        "ports": ["VGND", "VMID", "VNB", "VPB", "VPWR"],
        "devices": [
            ("sky130_fd_pr__pfet_01v8_hvt", ["VPWR", "VMID", "VPWR", "VPB"]),
            ("sky130_fd_pr__nfet_01v8", ["VGND", "VMID", "VGND", "VNB"]),
        ],
    },
    "axt_spare_1": {
        "ports": ["VGND", "VMID", "VPWR", "NY", "PY", "Y", "YN"],
        "devices": [
            ("axt_conb_1", ["VGND", "VMID", "VGND", "VPWR", "VPWR", "low_hi", "lo"]),
            ("axt_nti_1", ["lo", "VGND", "VMID", "VGND", "VPWR", "VPWR", "NY"]),
            ("axt_pti_1", ["lo", "VGND", "VMID", "VGND", "VPWR", "VPWR", "PY"]),
            ("axt_tap_1", ["VGND", "VMID", "VPWR"]),
            ("axt_and2n_1", ["lo", "hi", "lo", "hi", "VGND", "VMID", "VGND", "VPWR", "VPWR", "Y", "YN"]),
            ("axt_tap_1", ["VGND", "VMID", "VPWR"]),
            ("axt_conb_1", ["VGND", "VMID", "VGND", "VPWR", "VPWR", "hi", "high_lo"]),
        ],
    },
    "axt_ant_1": {
        "ports": ["DIODE", "VGND", "VMID", "VNB", "VPB", "VPWR"],
        "devices": [("sky130_fd_pr__diode_pw2nd_05v5", ["VNB", "DIODE"])],
    },
}


def run_netlist(cell, outdir, script=SCRIPT, tmp_home=None):
    env = dict(os.environ)
    if tmp_home is not None:
        tmp_home.mkdir(exist_ok=True)
        env["HOME"] = str(tmp_home)
    return subprocess.run(
        ["bash", str(script), cell, str(outdir)],
        env=env, capture_output=True, text=True, timeout=120,
    )


def read_subckt(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # A cell built from other cells carries their subcircuits after its own.
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    own = [line for line in heads if line.split()[1] == path.stem]
    assert len(own) == 1, lines
    start = lines.index(own[0])
    end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))

    name, *ports = heads[0].split()[1:]
    ports = [port for port in ports if "=" not in port]
    devices = []
    for line in lines[start + 1:end]:
        words = [word for word in line.split() if "=" not in word]
        devices.append((words[-1], words[1:-1]))
    return name, ports, devices


# CELLS
@pytest.mark.parametrize("cell", cells.library_cells())
def test_cell_netlist(cell, tmp_path):
    result = run_netlist(cell, tmp_path / "out", tmp_home=tmp_path / "home")
    assert result.returncode == 0, result.stderr
    netlist = tmp_path / "out" / f"{cell}.spice"
    assert netlist.is_file()

    name, ports, devices = read_subckt(netlist)
    assert name == cell
    assert RAILS <= set(ports)
    assert {model for model, _ in devices} <= MODELS | set(cells.library_cells())
    if cell in KNOWN:
        assert ports == KNOWN[cell]["ports"]
        assert sorted(devices) == sorted(KNOWN[cell]["devices"])


def test_known_netlists_are_library_cells():
    assert set(KNOWN) <= set(cells.library_cells())


def test_nti_device_parameters(tmp_path):
    result = run_netlist("axt_nti_1", tmp_path, tmp_home=tmp_path / "home")
    assert result.returncode == 0, result.stderr
    sizes = {}
    for line in (tmp_path / "axt_nti_1.spice").read_text().splitlines():
        if line.startswith("XM"):
            params = dict(word.split("=", 1) for word in line.split() if "=" in word)
            assert {"L", "W", "m"} <= params.keys()
            assert params["nf"] == "1"
            model = [word for word in line.split() if "=" not in word][-1]
            sizes[model] = (float(params["W"]), float(params["L"]), int(params["m"]))

    # The schematic must hold the devices that the levels study swept.
    chosen = levels.literals()["nti"]
    assert sizes == {device.model: (device.w, device.l, device.fingers)
                     for device in (chosen.up, chosen.down)}


# Drain, gate and source of each role of the diode-stack PTI in axt_pti_1's schematic
PTI_TERMINALS = {
    "up": ("stage", "A", "VPWR"),
    "down": ("stage", "A", "stack"),
    "diode": ("stack", "stack", "VGND"),
    "mid_up": ("inner", "stage", "VPWR"),
    "mid_down": ("inner", "stage", "VGND"),
    "out_up": ("Y", "inner", "VPWR"),
    "out_down": ("Y", "inner", "VGND"),
}


def test_pti_device_parameters(tmp_path):
    result = run_netlist("axt_pti_1", tmp_path, tmp_home=tmp_path / "home")
    assert result.returncode == 0, result.stderr
    roles = {terminals: role for role, terminals in PTI_TERMINALS.items()}
    sizes = {}
    for line in (tmp_path / "axt_pti_1.spice").read_text().splitlines():
        if line.startswith("XM"):
            params = dict(word.split("=", 1) for word in line.split() if "=" in word)
            assert params["nf"] == "1"
            words = [word for word in line.split() if "=" not in word]
            role = roles[tuple(words[1:4])]
            assert role not in sizes
            assert words[4] == ("VPB" if words[-1] == levels.PFET_HVT else "VNB")
            sizes[role] = (words[-1], float(params["W"]), float(params["L"]), int(params["m"]))

    name, ports, _ = read_subckt(tmp_path / "axt_pti_1.spice")
    assert (name, ports) == ("axt_pti_1", KNOWN["axt_nti_1"]["ports"])

    # The schematic must hold the devices that the levels study swept, role by role.
    chosen = levels.literals()["pti"]
    assert chosen.form == "diode"
    assert sizes == {role: (device.model, device.w, device.l, device.fingers)
                     for role, device in chosen.devices}


# FAILURES
def test_unknown_cell_fails(tmp_path):
    result = run_netlist("nokit", tmp_path)
    assert result.returncode != 0
    assert result.stderr == f"netlist.sh: nokit: missing {ROOT}/cells/nokit/nokit.sch\n"
    assert not list(tmp_path.iterdir())


def test_missing_device_symbol_fails(tmp_path):
    # xschem itself exits with 0 here, so the script's own check is what fails.
    tree = tmp_path / "tree"
    (tree / "scripts").mkdir(parents=True)
    shutil.copy(SCRIPT, tree / "scripts" / "netlist.sh")
    source = ROOT / "cells" / "axt_nti_1"
    broken = tree / "cells" / "axt_nti_1"
    broken.mkdir(parents=True)
    shutil.copy(source / "axt_nti_1.sym", broken)
    schematic = (source / "axt_nti_1.sch").read_text()
    assert "sky130_fd_pr/nfet_01v8.sym" in schematic
    (broken / "axt_nti_1.sch").write_text(
        schematic.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_nokit.sym"))

    result = run_netlist("axt_nti_1", tmp_path / "out", script=tree / "scripts" / "netlist.sh",
                         tmp_home=tmp_path / "home")
    assert result.returncode != 0
    assert "nfet_nokit.sym" in result.stderr
    assert result.stderr.splitlines()[-1] == "netlist.sh: axt_nti_1: xschem reported errors"
    assert not (tmp_path / "out" / "axt_nti_1.spice").exists()


def test_missing_symbol_fails(tmp_path):
    tree = tmp_path / "tree"
    (tree / "scripts").mkdir(parents=True)
    shutil.copy(SCRIPT, tree / "scripts" / "netlist.sh")
    cell = tree / "cells" / "axt_tap_1"
    cell.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "axt_tap_1" / "axt_tap_1.sch", cell)

    result = run_netlist("axt_tap_1", tmp_path / "out", script=tree / "scripts" / "netlist.sh")
    assert result.returncode != 0
    assert result.stderr == f"netlist.sh: axt_tap_1: missing {cell}/axt_tap_1.sym\n"
    assert not (tmp_path / "out").exists()


# DUAL-RAIL CELLS AGAINST THE EVALUATOR
# The schematic's pass devices, grouped into switches (a pair where an nfet and a pfet join the same two
# nets), must make up exactly the evaluator's branches, and each literal must be its generator.
RAIL_LEVELS = {"VGND": 0, "VMID": 1, "VPWR": 2}


def kind_of(model):
    return "p" if "pfet" in model else "n"


def switch_edges(devices, literals):
    groups = {}
    for model, (drain, gate, source, _) in devices:
        if drain in literals or source in literals:
            continue
        groups.setdefault(frozenset((drain, source)), []).append(tdpl.Device(kind_of(model), gate))
    edges = []
    for nets, found in groups.items():
        kinds = sorted(device.kind for device in found)
        assert kinds in (["n"], ["p"], ["n", "p"]), (nets, found)
        if kinds == ["n", "p"]:
            by_kind = {device.kind: device for device in found}
            switch = tdpl.Pair(by_kind["n"], by_kind["p"])
        else:
            switch = found[0]
        edges.append((tuple(sorted(nets)), switch))
    return edges


def branches_of(edges, output, ports):
    """(source, sorted switches) of every path from output through internal nets to a port or rail."""
    found = []

    def walk(net, used, switches):
        for index, (nets, switch) in enumerate(edges):
            if index in used or net not in nets:
                continue
            other = nets[1] if nets[0] == net else nets[0]
            path = switches + [switch]
            if other in RAIL_LEVELS or other in ports:
                found.append((RAIL_LEVELS.get(other, other), sorted(map(repr, path)), index, frozenset(used)))
            else:
                walk(other, used | {index}, path)

    walk(output, frozenset(), [])
    return found


def drawn_form(branch):
    """A series of transmission pairs is drawn as an nfet chain beside a pfet chain, which conducts
    alike because each partner's gate is the binary complement of its pair's."""
    source = str(branch.source)
    if len(branch.switches) > 1 and all(isinstance(switch, tdpl.Pair) for switch in branch.switches):
        return [(source, sorted(repr(switch.n) for switch in branch.switches)),
                (source, sorted(repr(switch.p) for switch in branch.switches))]
    return [(source, sorted(map(repr, branch.switches)))]


@pytest.mark.parametrize("cell", ["axt_or2n_1", "axt_cyc1_1"])
def test_schematic_is_the_evaluator_network(cell, tmp_path):
    result = run_netlist(cell, tmp_path, tmp_home=tmp_path / "home")
    assert result.returncode == 0, result.stderr
    _, ports, devices = read_subckt(tmp_path / f"{cell}.spice")
    network = tdpl.cell(cell).network

    # LITERAL GENERATORS
    for name, literal in network.literals.items():
        signal = literal.signal
        made = sorted((kind_of(model), gate, frozenset((drain, source)))
                      for model, (drain, gate, source, _) in devices if name in (drain, source))
        assert {entry[:2] for entry in made} == {("p", signal), ("n", signal)}, name
        assert {entry[2] for entry in made} == {frozenset((name, "VPWR")), frozenset((name, "VGND"))}, name

    # PASS NETWORK
    edges = switch_edges(devices, set(network.literals))
    used = set()
    for output, branches in network.outputs.items():
        drawn = branches_of(edges, output, set(ports) - {output})
        expected = sorted(entry for branch in branches for entry in drawn_form(branch))
        assert sorted((str(source), switches) for source, switches, _, _ in drawn) == expected, output
        for _, _, last, before in drawn:
            used |= before | {last}
    assert used == set(range(len(edges)))
