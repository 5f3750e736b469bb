import csv
import itertools
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from axtern import definition

LEVELS = (0, 1, 2)
BINARY_LEVELS = (0, 2)
THRESHOLDS = (0.5, 1.5)
KINDS = ("n", "p")
LITERAL_FUNCTIONS = ("nti", "pti", "not")
ADDED_LITERAL_DEVICES = 2       # an inverter or a skewed NTI that a transform adds


class EvaluationError(ValueError):
    """A network that cannot be evaluated, or an unknown cell."""


class PathError(EvaluationError):
    """More than one path conducting to an output at one vector."""


class ConflictError(PathError):
    """Paths on at once that pass different levels."""


class HighImpedanceError(EvaluationError):
    """No source on at an output."""


class PartnerError(EvaluationError):
    """A transmission partner or pass device gated by a ternary signal."""


class TableError(ValueError):
    """A fixture table that is missing or cannot be read."""


# NETWORK DATA

@dataclass(frozen=True)
class Device:
    kind: str                   # 'n' or 'p'
    gate: str                   # input pin or internal literal
    threshold: float | None = None   # needed only where the gate is a ternary pin


@dataclass(frozen=True)
class Pair:
    n: Device
    p: Device


@dataclass(frozen=True)
class Branch:
    source: int | str           # level 0, 1 or 2, or an input pin
    switches: tuple = ()        # series Devices and Pairs, empty for a tie


@dataclass(frozen=True)
class Literal:
    function: str               # 'nti' or 'pti' of a pin, 'not' of a literal
    signal: str
    devices: int = 2


@dataclass
class Network:
    outputs: dict               # output pin -> tuple of Branches
    literals: dict = field(default_factory=dict)
    complements: dict = field(default_factory=dict)   # pin -> its dual-rail partner, both ways
    binary_pins: frozenset = frozenset()


@dataclass
class Cell:
    name: str
    inputs: tuple               # independent inputs, first most significant
    network: Network
    output_rails: dict = field(default_factory=dict)  # output -> its dual-rail partner, both ways


def n(gate, threshold=None):
    return Device("n", gate, threshold)


def p(gate, threshold=None):
    return Device("p", gate, threshold)


def pair(n_gate, p_gate):
    return Pair(n(n_gate), p(p_gate))


def rails(*pairs):
    """Complement map, both ways, from (pin, partner) pairs."""
    table = {}
    for pin, partner in pairs:
        table[pin] = partner
        table[partner] = pin
    return table


def devices_of(switch):
    return (switch.n, switch.p) if isinstance(switch, Pair) else (switch,)


# CHECKS

def pins_of(network):
    pins = set(network.complements) | set(network.binary_pins)
    for branches in network.outputs.values():
        for branch in branches:
            if isinstance(branch.source, str):
                pins.add(branch.source)
            for switch in branch.switches:
                for device in devices_of(switch):
                    if device.gate not in network.literals:
                        pins.add(device.gate)
    for literal in network.literals.values():
        if literal.function != "not":
            pins.add(literal.signal)
    return pins


def is_ternary(network, signal):
    return signal not in network.literals and signal not in network.binary_pins


def validate(network):
    """Raise EvaluationError on malformed data or a ternary-gated partner; return the network."""
    if not isinstance(network, Network):
        raise EvaluationError(f"{network!r} is not a Network")
    if not isinstance(network.outputs, dict) or not network.outputs:
        raise EvaluationError("network has no outputs")
    if not isinstance(network.literals, dict) or not isinstance(network.complements, dict):
        raise EvaluationError("literals and complements must be dicts")

    # LITERALS
    for name, literal in network.literals.items():
        if not isinstance(literal, Literal):
            raise EvaluationError(f"literal {name}: {literal!r} is not a Literal")
        if literal.function not in LITERAL_FUNCTIONS:
            raise EvaluationError(f"literal {name}: unknown function {literal.function!r}")
        if literal.function == "not" and literal.signal not in network.literals:
            raise EvaluationError(f"literal {name}: {literal.signal} is not a literal")
        if literal.function != "not" and literal.signal in network.literals:
            raise EvaluationError(f"literal {name}: {literal.function} needs a pin, not literal {literal.signal}")
        if isinstance(literal.devices, bool) or not isinstance(literal.devices, int) or literal.devices < 0:
            raise EvaluationError(f"literal {name}: device count {literal.devices!r}")
        seen = {name}
        while literal.function == "not":
            if literal.signal in seen:
                raise EvaluationError(f"literal {name}: defined through itself")
            seen.add(literal.signal)
            literal = network.literals[literal.signal]
    for pin, partner in network.complements.items():
        if network.complements.get(partner) != pin:
            raise EvaluationError(f"complement of {pin} is {partner}, but not the other way")

    # BRANCHES
    for output, branches in network.outputs.items():
        if not isinstance(branches, tuple) or not branches:
            raise EvaluationError(f"output {output} has no branches")
        for branch in branches:
            if not isinstance(branch, Branch) or not isinstance(branch.switches, tuple):
                raise EvaluationError(f"output {output}: {branch!r} is not a Branch of switches")
            if isinstance(branch.source, bool) or not isinstance(branch.source, (int, str)):
                raise EvaluationError(f"output {output}: source {branch.source!r}")
            if isinstance(branch.source, int) and branch.source not in LEVELS:
                raise EvaluationError(f"output {output}: source level {branch.source}")
            if branch.source in network.literals:
                raise EvaluationError(f"output {output}: literal {branch.source} used as a source")
            for switch in branch.switches:
                if isinstance(switch, Pair):
                    if not all(isinstance(device, Device) for device in devices_of(switch)):
                        raise EvaluationError(f"output {output}: {switch!r} does not hold two devices")
                    if switch.n.kind != "n" or switch.p.kind != "p":
                        raise EvaluationError(f"output {output}: a pair needs one n and one p device")
                elif not isinstance(switch, Device):
                    raise EvaluationError(f"output {output}: {switch!r} is not a device or pair")
                for device in devices_of(switch):
                    if device.kind not in KINDS:
                        raise EvaluationError(f"output {output}: device kind {device.kind!r}")
                    if device.threshold is not None and device.threshold not in THRESHOLDS:
                        raise EvaluationError(f"output {output}: threshold {device.threshold}")

    used = {literal.signal for literal in network.literals.values()}
    used |= {device.gate for branches in network.outputs.values() for branch in branches
             for switch in branch.switches for device in devices_of(switch)}
    for name in network.literals:
        if name not in used:
            raise EvaluationError(f"literal {name} gates nothing, so its devices would be counted for nothing")

    # A ternary-gated partner is refused before the missing threshold that it also has.
    check_partners(network)
    for output, branches in network.outputs.items():
        for branch in branches:
            for switch in branch.switches:
                for device in devices_of(switch):
                    if is_ternary(network, device.gate) and device.threshold is None:
                        raise EvaluationError(f"output {output}: {device.kind}fet gated by ternary "
                                              f"pin {device.gate} has no threshold")
    return network


def check_partners(network):
    """Refuse a transmission pair with a device gated by a ternary signal.

    A partner whose gate can sit at level 1 conducts partly, and fights the pass device it backs.
    """
    for output, branches in network.outputs.items():
        for branch in branches:
            for switch in branch.switches:
                if not isinstance(switch, Pair):
                    continue
                for device in devices_of(switch):
                    if is_ternary(network, device.gate):
                        raise PartnerError(f"output {output}: transmission pair on {branch.source} has its "
                                           f"{device.kind}fet gated by ternary signal {device.gate}")


def check_pass_gates(network):
    """Refuse a device gated by a ternary signal on a branch that does not come from rail 0 or 2."""
    check_partners(network)
    for output, branches in network.outputs.items():
        for branch in branches:
            if branch.source in BINARY_LEVELS:
                continue
            for switch in branch.switches:
                for device in devices_of(switch):
                    if is_ternary(network, device.gate):
                        raise PartnerError(f"output {output}: pass {device.kind}fet on {branch.source} "
                                           f"is gated by ternary signal {device.gate}")


# EVALUATION

def literal_level(network, name, inputs):
    literal = network.literals[name]
    if literal.function == "not":
        return 2 - literal_level(network, literal.signal, inputs)
    level = signal_level(network, literal.signal, inputs)
    if literal.function == "nti":
        return 2 if level < 0.5 else 0
    return 2 if level < 1.5 else 0


def signal_level(network, signal, inputs):
    if signal in network.literals:
        return literal_level(network, signal, inputs)
    if signal not in inputs:
        raise EvaluationError(f"no level given for pin {signal}")
    level = inputs[signal]
    allowed = BINARY_LEVELS if signal in network.binary_pins else LEVELS
    if isinstance(level, bool) or level not in allowed:
        raise EvaluationError(f"pin {signal} at {level!r}, not one of {allowed}")
    return level


def conducts(network, device, inputs):
    """Threshold comparison: high-acting for an nfet, low-acting for a pfet."""
    level = signal_level(network, device.gate, inputs)
    if device.threshold is not None:
        return level > device.threshold if device.kind == "n" else level < device.threshold
    if level == 1:
        raise EvaluationError(f"{device.kind}fet gate {device.gate} at level 1 has no threshold")
    return level == (2 if device.kind == "n" else 0)


def transmits(network, branch, inputs):
    """Switch product of a branch: series devices, each pair a sum of two."""
    return all(any(conducts(network, device, inputs) for device in devices_of(switch))
               for switch in branch.switches)


def evaluate(network, inputs):
    """Output levels for one input vector, by transmission and union.

    Exactly one path may conduct to each output. A second path is refused even where it passes the
    same level, because a pass input then sees the cell's own pull against the cell that drives it.
    """
    validate(network)
    check_vector(network, inputs)
    outputs = {}
    for output, branches in network.outputs.items():
        paths = [branch for branch in branches if transmits(network, branch, inputs)]
        if not paths:
            raise HighImpedanceError(f"output {output} floats at {_vector_text(inputs)}")
        levels = {source_level(network, path.source, inputs) for path in paths}
        if len(levels) > 1:
            raise ConflictError(f"output {output} at {_vector_text(inputs)}: sources {_paths_text(paths)} "
                                f"on at once")
        if len(paths) > 1:
            raise PathError(f"output {output} at {_vector_text(inputs)}: {len(paths)} paths conduct, "
                            f"{_paths_text(paths)}")
        outputs[output] = levels.pop()
    return outputs


def source_level(network, source, inputs):
    return source if isinstance(source, int) else signal_level(network, source, inputs)


def path_text(branch):
    if not branch.switches:
        return f"{branch.source} tied"
    switches = []
    for switch in branch.switches:
        if isinstance(switch, Pair):
            switches.append(f"pair {switch.n.gate}/{switch.p.gate}")
        else:
            switches.append(f"{switch.kind}fet {switch.gate}")
    return f"{branch.source} through {' and '.join(switches)}"


def _paths_text(paths):
    return ", ".join(f"[{path_text(path)}]" for path in paths)


def check_vector(network, inputs):
    missing = sorted(pin for pin in pins_of(network) if pin not in inputs)
    if missing:
        raise EvaluationError(f"no level given for pin {', '.join(missing)}")
    for pin in inputs:
        signal_level(network, pin, inputs)
        partner = network.complements.get(pin)
        if partner in inputs and inputs[pin] + inputs[partner] != 2:
            raise EvaluationError(f"pins {pin}={inputs[pin]} and {partner}={inputs[partner]} are not complements")


def _vector_text(inputs):
    return " ".join(f"{pin}={level}" for pin, level in inputs.items()) or "no inputs"


def vectors(inputs, complements=None, binary_pins=frozenset()):
    """Every input vector over the independent inputs, first most significant, with complement pins."""
    complements = complements or {}
    choices = [BINARY_LEVELS if pin in binary_pins else LEVELS for pin in inputs]
    for levels in itertools.product(*choices):
        vector = {}
        for pin, level in zip(inputs, levels):
            vector[pin] = level
            if pin in complements:
                vector[complements[pin]] = 2 - level
        yield vector


def network_table(network, inputs):
    validate(network)
    return [(vector, evaluate(network, vector))
            for vector in vectors(inputs, network.complements, network.binary_pins)]


# TRANSFORMS

def _map_devices(network, change):
    outputs = {}
    for output, branches in network.outputs.items():
        new_branches = []
        for branch in branches:
            source, switches = change(branch)
            new_branches.append(Branch(source, switches))
        outputs[output] = tuple(new_branches)
    return outputs


def _swap_pair(switch, swap_device):
    if isinstance(switch, Pair):
        return Pair(n=swap_device(switch.p), p=swap_device(switch.n))
    return swap_device(switch)


def _flip(threshold):
    return None if threshold is None else 2 - threshold


def complement(network):
    """Swap n and p, invert every pass and gate signal."""
    validate(network)
    literals = dict(network.literals)

    def inverse(signal):
        if signal in network.literals:
            literal = network.literals[signal]
            if literal.function == "not":
                return literal.signal
            for name, other in literals.items():
                if other.function == "not" and other.signal == signal:
                    return name
            name = f"{signal}_bar"
            while name in literals or name in pins_of(network):
                name += "_bar"
            literals[name] = Literal("not", signal, ADDED_LITERAL_DEVICES)
            return name
        if signal not in network.complements:
            raise EvaluationError(f"pin {signal} has no complement pin")
        return network.complements[signal]

    def swap_device(device):
        kind = "p" if device.kind == "n" else "n"
        if is_ternary(network, device.gate):
            return Device(kind, inverse(device.gate), _flip(device.threshold))
        if device.gate in network.binary_pins:
            return Device(kind, inverse(device.gate), device.threshold)
        return Device(kind, inverse(device.gate))

    def change(branch):
        source = 2 - branch.source if isinstance(branch.source, int) else inverse(branch.source)
        return source, tuple(_swap_pair(switch, swap_device) for switch in branch.switches)

    outputs = _map_devices(network, change)
    return Network(outputs, literals, dict(network.complements), network.binary_pins)


def dual(network):
    """Swap n and p, swap levels 0 and 2, swap NTI and PTI literals."""
    validate(network)

    def swap_device(device):
        return Device("p" if device.kind == "n" else "n", device.gate, _flip(device.threshold))

    def change(branch):
        source = 2 - branch.source if isinstance(branch.source, int) else branch.source
        return source, tuple(_swap_pair(switch, swap_device) for switch in branch.switches)

    swapped = {"nti": "pti", "pti": "nti", "not": "not"}
    literals = {name: replace(literal, function=swapped[literal.function])
                for name, literal in network.literals.items()}
    return Network(_map_devices(network, change), literals, dict(network.complements), network.binary_pins)


def nti_only(network):
    """Rewrite each PTI literal of a dual-rail pin as the inverse of the NTI of its partner.

    A PTI literal with an inverse already in the network trades places with it, so the count holds.
    """
    validate(network)
    literals = dict(network.literals)
    for name, literal in network.literals.items():
        if literal.function != "pti":
            continue
        if literal.signal not in network.complements:
            raise EvaluationError(f"literal {name}: pin {literal.signal} has no complement pin")
        partner = network.complements[literal.signal]
        inverses = [other for other, definition in literals.items()
                    if definition.function == "not" and definition.signal == name]
        if inverses:
            inverse = inverses[0]
            literals[inverse] = Literal("nti", partner, literals[inverse].devices)
        else:
            inverse = f"{name}_bar"
            while inverse in literals or inverse in pins_of(network):
                inverse += "_bar"
            literals[inverse] = Literal("nti", partner, ADDED_LITERAL_DEVICES)
        literals[name] = Literal("not", inverse, literal.devices)
    return validate(Network(dict(network.outputs), literals, dict(network.complements), network.binary_pins))


def count(network):
    """Pass devices plus literal generators."""
    validate(network)
    passing = sum(len(devices_of(switch))
                  for branches in network.outputs.values()
                  for branch in branches
                  for switch in branch.switches)
    return passing + sum(literal.devices for literal in network.literals.values())


# UNARY FUNCTIONS OF THE SYNTHESIS PAPER

# Each is written in the full-swing form, where 0 passes through an nfet and 2 through a pfet.
UNARY_RAILS = rails(("A", "AN"))

UNARY = {
    "0x0": Network({"Y": (Branch(2, (p("A", 0.5),)), Branch(0, (n("A", 0.5),)))}, {}, UNARY_RAILS),
    "2x2": Network({"Y": (Branch(0, (n("AN", 0.5),)), Branch("A", (p("AN", 0.5),)))}, {}, UNARY_RAILS),
    "x (+) 1": Network({"Y": (
        Branch(1, (n("AN", 1.5),)),
        Branch(2, (p("AN", 1.5), p("A", 1.5))),
        Branch("AN", (n("A", 1.5),)),
    )}, {}, UNARY_RAILS),
    "x (+) 2": Network({"Y": (
        Branch("AN", (p("A", 0.5),)),
        Branch(0, (n("A", 0.5), n("AN", 0.5))),
        Branch(1, (n("A", 1.5),)),
    )}, {}, UNARY_RAILS),
    "x + 1": Network({"Y": (Branch(1, (n("AN", 1.5),)), Branch(2, (p("AN", 1.5),)))}, {}, UNARY_RAILS),
    "x - 1": Network({"Y": (Branch(0, (n("AN", 0.5),)), Branch(1, (p("AN", 0.5),)))}, {}, UNARY_RAILS),
}


# CELLS

DUAL_RAIL = rails(("A", "AN"), ("B", "BN"))

# Every literal is an NTI or its inverse, because the PTI of a rail is the inverse of the NTI of its partner.
AND2N_LITERALS = {
    "na": Literal("nti", "A"),
    "pa": Literal("not", "na"),     # PTI(AN)
    "nbn": Literal("nti", "BN"),
    "pb": Literal("not", "nbn"),    # PTI(B)
}

# AND/NAND with transmission pairs. The rail terms also need B below 2, so that at (0, 2) only the A
# pair drives Y and YN.
AND2N = Network(
    outputs={
        "Y": (
            Branch(0, (n("na"), n("pb"))),
            Branch("A", (pair("nbn", "pb"),)),
            Branch("B", (pair("pb", "nbn"), pair("pa", "na"))),
        ),
        "YN": (
            Branch(2, (p("pa"), p("nbn"))),
            Branch("AN", (pair("nbn", "pb"),)),
            Branch("BN", (pair("pb", "nbn"), pair("pa", "na"))),
        ),
    },
    literals=AND2N_LITERALS,
    complements=DUAL_RAIL,
)

# The first drawn AND/NAND, before one path per output: its rail terms lack the series device on B, so
# evaluate refuses it at (0, 2). The S3 attempt records and the chain fault were made on it.
AND2N_FIRST = Network(
    outputs={
        "Y": (Branch(0, (n("na"),)),) + AND2N.outputs["Y"][1:],
        "YN": (Branch(2, (p("pa"),)),) + AND2N.outputs["YN"][1:],
    },
    literals=AND2N_LITERALS,
    complements=DUAL_RAIL,
)

# AND/NAND as the synthesis paper draws it (eq. 14, Fig. 3(c)), 8 pass devices. It has two paths to
# each output at (0, 2), so evaluate refuses it; it is kept for the paper's count.
AND2N_NO_PARTNERS = Network(
    outputs={
        "Y": (
            Branch(0, (n("na"),)),
            Branch("A", (p("pb"),)),
            Branch("B", (n("pb"), n("pa"))),
        ),
        "YN": (
            Branch(2, (p("pa"),)),
            Branch("AN", (n("nbn"),)),
            Branch("BN", (p("nbn"), p("na"))),
        ),
    },
    literals=AND2N_LITERALS,
    complements=DUAL_RAIL,
)

# Park multiplexer: each rail passes through one transmission pair on the binary SLEEP/SLEEPN,
# so no literal loads the raw pair.
PARK = Network(
    outputs={
        "Y": (
            Branch("A", (pair("SLEEPN", "SLEEP"),)),
            Branch("P", (pair("SLEEP", "SLEEPN"),)),
        ),
        "YN": (
            Branch("AN", (pair("SLEEPN", "SLEEP"),)),
            Branch("PN", (pair("SLEEP", "SLEEPN"),)),
        ),
    },
    complements=rails(("A", "AN"), ("P", "PN"), ("SLEEP", "SLEEPN")),
    binary_pins=frozenset({"SLEEP", "SLEEPN"}),
)

# Each literal is an NTI and one inverter, as the synthesis paper draws literal generators
PAPER_LITERALS = {
    "na": Literal("nti", "A"),
    "pa": Literal("not", "na"),
    "nan": Literal("nti", "AN"),
    "pan": Literal("not", "nan"),
    "nb": Literal("nti", "B"),
    "pb": Literal("not", "nb"),
    "nbn": Literal("nti", "BN"),
    "pbn": Literal("not", "nbn"),
}

# Mod-3 product Y = A (x) B and YN = 2 - Y, with A/AN the only pair that is passed. Y is 0 at B = 0 and
# A at B = 1. At B = 2 it is 2A mod 3, which is no pass of A, so sources 0, 2 and 1 are picked by the
# literals of A. Every term holds a literal of B, so no two terms of an output conduct together.
MUL3 = Network(
    outputs={
        "Y": (
            Branch(0, (n("nb"),)),
            Branch("A", (pair("pbn", "nbn"), pair("pb", "nb"))),
            Branch(0, (n("nbn"), n("na"))),
            Branch(2, (p("pbn"), p("na"), p("nan"))),
            Branch(1, (pair("nbn", "pbn"), pair("nan", "pan"))),
        ),
        "YN": (
            Branch(2, (p("pb"),)),
            Branch("AN", (pair("pbn", "nbn"), pair("pb", "nb"))),
            Branch(2, (p("pbn"), p("pa"))),
            Branch(0, (n("nbn"), n("pa"), n("pan"))),
            Branch(1, (pair("nbn", "pbn"), pair("nan", "pan"))),
        ),
    },
    literals=PAPER_LITERALS,
    complements=DUAL_RAIL,
)

# Eq. 16 of the synthesis paper read as a network, with NTI literals and pairs on every passed input.
# Y has two paths at A = 0 with B at 0 or 1, and at A = 1 with B at 0 or 1, where the pass of B overlaps.
MUL3_EQ16 = Network(
    outputs={"Y": (
        Branch(0, (n("nb"),)),
        Branch(0, (n("na"),)),
        Branch("A", (pair("pb", "nb"), pair("pbn", "nbn"))),
        Branch("B", (pair("pa", "na"), pair("pan", "nan"))),
        Branch(1, (pair("nan", "pan"), pair("nbn", "pbn"))),
    )},
    literals=PAPER_LITERALS,
    complements=DUAL_RAIL,
)

# OR/NOR by the duality rules. The literal names follow the AND's, so na is PTI(A) = 2 - NTI(AN) here.
OR2N = nti_only(dual(AND2N))

# Cycling x (+) 1 and its complement, with every literal an NTI. Level 1 goes through a pair gated by
# binary literals, and 0 and 2 come from the rails, so the outputs restore.
CYC1 = Network(
    outputs={
        "Y": (
            Branch(1, (pair("n0", "p0"),)),
            Branch(2, (p("n0"), p("n2"))),
            Branch(0, (n("n2"),)),
        ),
        "YN": (
            Branch(1, (pair("n0", "p0"),)),
            Branch(0, (n("p0"), n("p2"))),
            Branch(2, (p("p2"),)),
        ),
    },
    literals={
        "n0": Literal("nti", "A"),      # 2 at A = 0
        "p0": Literal("not", "n0"),
        "n2": Literal("nti", "AN"),     # 2 at A = 2
        "p2": Literal("not", "n2"),
    },
    complements=UNARY_RAILS,
)

# Single ratioed stages. The PTI cell may restore its stage with more devices than this network counts.
NTI = Network({"Y": (Branch(2, (p("A", 0.5),)), Branch(0, (n("A", 0.5),)))})
PTI = Network({"Y": (Branch(2, (p("A", 1.5),)), Branch(0, (n("A", 1.5),)))})
TIEM = Network({"TM": (Branch(1),)})
CONB = Network({"HI": (Branch(2),), "LO": (Branch(0),)})

# The spare's gates sit at the levels that its tie gives their inputs.
SPARE_LITERAL_INPUT = 0
SPARE_AND_INPUTS = {"A": 0, "AN": 2, "B": 0, "BN": 2}
_SPARE_AND = evaluate(AND2N, SPARE_AND_INPUTS)
SPARE = Network({
    "NY": (Branch(evaluate(NTI, {"A": SPARE_LITERAL_INPUT})["Y"]),),
    "PY": (Branch(evaluate(PTI, {"A": SPARE_LITERAL_INPUT})["Y"]),),
    "Y": (Branch(_SPARE_AND["Y"]),),
    "YN": (Branch(_SPARE_AND["YN"]),),
})

# The definitions in cells/ name their networks by these names.
NETWORKS = {"NTI": NTI, "PTI": PTI, "TIEM": TIEM, "CONB": CONB, "AND2N": AND2N, "PARK": PARK, "MUL3": MUL3,
            "SPARE": SPARE, "OR2N": OR2N, "CYC1": CYC1}


def defined_cell(defined, networks=NETWORKS):
    """The evaluator's cell for a definition, refused where the network's pins or pairs differ from it."""
    where = f"cells/{defined.name}: function {defined.function}"
    if defined.function not in networks:
        raise EvaluationError(f"{where} is not a network of the evaluator; known: {', '.join(networks)}")
    network = networks[defined.function]
    inputs = {pin.name for pin in defined.pins if pin.direction == "input"}
    outputs = {pin.name for pin in defined.outputs}
    if set(network.outputs) != outputs:
        raise EvaluationError(f"{where} has outputs {sorted(network.outputs)}, the definition {sorted(outputs)}")
    if pins_of(network) != inputs:
        raise EvaluationError(f"{where} has inputs {sorted(pins_of(network))}, the definition {sorted(inputs)}")
    pairs = {(pin, partner) for pin, partner in network.complements.items() if pin in inputs}
    declared = {(pin.name, pin.partner) for pin in defined.pins if pin.name in inputs and pin.partner}
    if pairs != declared:
        raise EvaluationError(f"{where} pairs {sorted(pairs)}, the definition {sorted(declared)}")

    # A cell outside the library has no extracted netlist for the chain bench to drive, so its outputs
    # become a rail pair when it joins.
    output_rails = rails(*defined.output_pairs) if defined.library else {}
    return Cell(defined.name, defined.inputs, network, output_rails)


CELLS = {name: defined_cell(defined) for name, defined in definition.definitions().items() if defined.function}


def cell(name):
    if name not in CELLS:
        raise EvaluationError(f"unknown cell {name!r}; known: {', '.join(CELLS)}")
    return CELLS[name]


def dual_rail_cells():
    """Names of the cells whose outputs are dual-rail pairs, in the order of CELLS."""
    return [name for name, entry in CELLS.items() if entry.output_rails]


def pass_inputs(cell_name):
    """Independent inputs of a cell that a branch passes, directly or through the partner rail."""
    chosen = cell(cell_name)
    network = chosen.network
    sources = {branch.source for branches in network.outputs.values() for branch in branches
               if isinstance(branch.source, str)}
    return tuple(pin for pin in chosen.inputs
                 if pin in sources or network.complements.get(pin) in sources)


def truth_table(cell_name):
    """(inputs, outputs) pairs over every vector; inputs carry the complement pins."""
    chosen = cell(cell_name)
    validate(chosen.network)
    check_pass_gates(chosen.network)
    return network_table(chosen.network, chosen.inputs)


def transistor_count(cell_name):
    return count(cell(cell_name).network)


# FIXTURE TABLES

MARKER = re.compile(r"^# Generated by `python scripts/cut_tables\.py .+`.*; do not edit\.$")
INPUT_HEAD = re.compile(r"^x\d*$", re.IGNORECASE)


@dataclass
class Table:
    inputs: tuple               # input columns, first most significant
    outputs: tuple
    rows: list                  # one dict of column -> level a row


def read_table(path):
    """A truth table cut from a paper, checked for its marker, levels and full input order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not MARKER.match(lines[0]):
        raise TableError(f"{path}: first line is not the cut_tables.py marker")
    records = list(csv.reader(lines[1:]))
    if len(records) < 2:
        raise TableError(f"{path}: no rows")
    heads = records[0]
    if len(set(heads)) != len(heads) or not all(heads):
        raise TableError(f"{path}: empty or repeated column head in {heads}")
    inputs = tuple(itertools.takewhile(INPUT_HEAD.match, heads))
    if not inputs or len(inputs) == len(heads):
        raise TableError(f"{path}: needs input columns then output columns, found {heads}")

    rows = []
    for number, record in enumerate(records[1:], start=3):
        if len(record) != len(heads):
            raise TableError(f"{path}, line {number}: {len(record)} values for {len(heads)} columns")
        if any(value not in ("0", "1", "2") for value in record):
            raise TableError(f"{path}, line {number}: {','.join(record)} holds a value that is not 0, 1 or 2")
        rows.append({head: int(value) for head, value in zip(heads, record)})
    order = [tuple(row[pin] for pin in inputs) for row in rows]
    if order != list(itertools.product(LEVELS, repeat=len(inputs))):
        raise TableError(f"{path}: rows do not run over every input vector in order")
    return Table(inputs, tuple(heads[len(inputs):]), rows)
