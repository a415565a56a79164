# Level transfer of the series-combined stage

import cmath
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import coding

FREQUENCY = 2.0e9
LOAD_OHM = 25.0
BALUN = Path(__file__).resolve().parent.parent / "benches" / "balun.spice"
PACKAGE = Path(__file__).resolve().parent.parent / "benches" / "package.spice"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"unparsed SPICE value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Loop:
    """A series loop of the balun between two ports: its own impedance and the winding it runs through.

    `winding` is the inductor of the transformer in the loop, and `sense` is +1 when the
    loop current enters that winding at its dotted (first) node.
    """
    impedance: complex
    winding: str
    sense: int


@dataclass(frozen=True)
class Balun:
    primary: Loop
    secondary: Loop
    mutual: complex
    ways: int
    load_ohm: float = LOAD_OHM


def subckt(text, name):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no subcircuit {name}")
    lines = [line.split() for line in match.group(2).splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return match.group(1).split(), lines


def element_impedance(kind, value, omega):
    if kind == "r":
        return complex(value)
    if kind == "c":
        return 1 / (1j * omega * value)
    return 1j * omega * value


def walk(start, stop, branches, omega):
    """The loop from `start` to `stop` through a chain of two-terminal branches.

    Elements on the same pair of nodes are combined in parallel first. The loop's winding
    is the one inductor on the path, with the direction in which the path runs through it.
    """
    pairs = {}
    for name, kind, first, second, value in branches:
        key = frozenset((first, second))
        admittance = 1 / element_impedance(kind, value, omega)
        previous = pairs.get(key, (0j, []))
        pairs[key] = (previous[0] + admittance, previous[1] + [(name, kind, first)])

    node, impedance, used, winding = start, 0j, set(), None
    while node != stop:
        onward = [key for key in pairs if node in key and key not in used]
        if len(onward) != 1:
            raise ModelError(f"the loop from {start} to {stop} branches or ends at node {node}")
        key = onward[0]
        used.add(key)
        admittance, names = pairs[key]
        impedance += 1 / admittance
        for name, kind, first in names:
            if kind == "l":
                if len(names) > 1 or winding is not None:
                    raise ModelError(f"the loop from {start} to {stop} holds more than one plain winding")
                winding = (name, 1 if first == node else -1)
        (node,) = key - {node}
    if winding is None:
        raise ModelError(f"the loop from {start} to {stop} holds no winding")
    return Loop(impedance, *winding)


def read_package(path=PACKAGE, frequency=FREQUENCY):
    """Series impedance of one output pin's package from its die port to its board port.

    The pad capacitance to the die's ground sits across a bridge, which drives it as a voltage source, so it is
    left out.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the package {path}: {error}") from error
    ports, lines = subckt(text, "package")
    if len(ports) != 3:
        raise ModelError("package needs the ports pin board die")
    pin, board, die = ports
    branches = []
    for parts in lines:
        kind = parts[0][0].lower()
        if kind not in "rcl" or len(parts) < 4:
            raise ModelError(f"package holds an element the model does not take: {' '.join(parts)}")
        if die not in parts[1:3]:
            branches.append((parts[0].lower(), kind, parts[1], parts[2], spice_number(parts[3])))
    return walk(pin, board, branches, 2 * math.pi * frequency).impedance


def read_balun(path=BALUN, frequency=FREQUENCY, load_ohm=LOAD_OHM, package=PACKAGE):
    """The bench balun at `frequency` behind two package pins a primary: one way's primary and secondary loops,
    and their mutual inductance."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the balun {path}: {error}") from error
    omega = 2 * math.pi * frequency
    pins = 2 * read_package(package, frequency)

    # Series-connected secondaries between the load ports
    ports, lines = subckt(text, "balun")
    instances = [parts for parts in lines if parts[0].lower().startswith("x")]
    if len(ports) != 2 * len(instances) + 2 or any(parts[-1] != "balun_way" for parts in instances):
        raise ModelError("the balun is not one balun_way instance a way")
    chain = [ports[-2]] + [parts[4] for parts in instances]
    if [parts[3] for parts in instances] != chain[:-1] or chain[-1] != ports[-1]:
        raise ModelError("the balun's secondaries are not in series between its load ports")

    # One way's elements
    way_ports, lines = subckt(text, "balun_way")
    if len(way_ports) != 4:
        raise ModelError("balun_way needs the ports p n sa sb")
    primary_p, primary_n, secondary_a, secondary_b = way_ports
    branches, inductors, couplings = [], {}, []
    for parts in lines:
        kind = parts[0][0].lower()
        if kind in "rcl" and len(parts) >= 4:
            value = spice_number(parts[3])
            if value <= 0:
                raise ModelError(f"{parts[0]} is not positive")
            branches.append((parts[0].lower(), kind, parts[1], parts[2], value))
            if kind == "l":
                inductors[parts[0].lower()] = value
        elif kind == "k" and len(parts) >= 4:
            couplings.append((parts[1].lower(), parts[2].lower(), spice_number(parts[3])))
        else:
            raise ModelError(f"balun_way holds an element the model does not take: {' '.join(parts)}")

    primary_nodes = {primary_p, primary_n}
    primary_branches, secondary_branches = split(branches, primary_nodes)
    primary = walk(primary_p, primary_n, primary_branches, omega)
    primary = Loop(primary.impedance + pins, primary.winding, primary.sense)
    secondary = walk(secondary_a, secondary_b, secondary_branches, omega)

    if len(couplings) != 1 or {couplings[0][0], couplings[0][1]} != {primary.winding, secondary.winding}:
        raise ModelError("balun_way needs one coupling between its primary and secondary windings")
    coupling = couplings[0][2]
    if not 0 < coupling <= 1:
        raise ModelError(f"coupling {coupling} is outside 0 to 1")
    mutual = 1j * omega * coupling * math.sqrt(inductors[primary.winding] * inductors[secondary.winding])
    return Balun(primary, secondary, mutual, len(instances), load_ohm)


def split(branches, primary_nodes):
    """Branches connected to the primary ports, and the rest."""
    nodes, changed = set(primary_nodes), True
    while changed:
        changed = False
        for _, _, first, second, _ in branches:
            if (first in nodes) != (second in nodes):
                nodes |= {first, second}
                changed = True
    primary = [branch for branch in branches if branch[2] in nodes]
    return primary, [branch for branch in branches if branch[2] not in nodes]


@dataclass(frozen=True)
class Way:
    """Source phasor of a way's bridge (open-circuit fundamental across its primary) and its loop resistances.

    `states` maps a number of active ways to the factor on the source in slots with that many ways driving: the
    shared supply feed's droop and the level-dependent delay of the drivers. The source itself is the way alone.
    """
    source: complex
    active_ohm: float
    parked_ohm: float
    states: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("source", "active_ohm", "parked_ohm"):
            value = getattr(self, name)
            if value is None or not cmath.isfinite(value):
                raise ModelError(f"the way's {name} is missing or not finite")
        if not (self.active_ohm > 0 and self.parked_ohm > 0):
            raise ModelError("a way's active and parked resistances must be positive")
        if self.source == 0:
            raise ModelError("a way's source is zero")
        for count, factor in self.states.items():
            if factor is None or not cmath.isfinite(factor) or factor == 0:
                raise ModelError(f"the way's factor with {count} ways driving is missing, zero or not finite")
        if abs(self.states.get(1, 1) - 1) > 1e-12:
            raise ModelError("a way's factor alone must be 1, because its source is read alone")

    def drive(self, count):
        """Source phasor with `count` ways driving."""
        return self.source * self.states.get(count, 1)


class Stage:
    """The ways' bridges on the balun, solved by loop equations at the carrier."""

    def __init__(self, ways, balun):
        self.ways = list(ways)
        self.balun = balun
        if len(self.ways) != balun.ways:
            raise ModelError(f"{len(self.ways)} ways on a balun of {balun.ways}")
        for way in self.ways:
            if not isinstance(way, Way):
                raise ModelError("every way needs a source and both resistances")

    def load_voltage(self, active, sources=None):
        """Load voltage phasor with the ways in `active` driving and the others parked.

        Loop k: E_k = (R_k + Zp) I_k + M' I_s, where M' = j omega M with the windings' senses.
        Secondary: 0 = sum_k M' I_k + (n Zs + R_L) I_s, and the load voltage is -R_L I_s.
        """
        balun = self.balun
        count = len(self.ways)
        mutual = balun.mutual * balun.primary.sense * balun.secondary.sense
        if sources is None:
            sources = [way.drive(len(active)) for way in self.ways]
        matrix = np.zeros((count + 1, count + 1), complex)
        drive = np.zeros(count + 1, complex)
        for index, way in enumerate(self.ways):
            on = index in active
            matrix[index, index] = (way.active_ohm if on else way.parked_ohm) + balun.primary.impedance
            matrix[index, count] = mutual
            matrix[count, index] = mutual
            drive[index] = sources[index] if on else 0
        matrix[count, count] = count * balun.secondary.impedance + balun.load_ohm
        currents = np.linalg.solve(matrix, drive)
        return complex(-balun.load_ohm * currents[count])

    def transfer(self, way, active):
        """Load voltage for a unit source on `way`, with the ways in `active` driving."""
        if way not in active:
            raise ModelError(f"way {way} is parked in this state and so has no transfer")
        unit = [1.0 if index == way else 0.0 for index in range(len(self.ways))]
        return self.load_voltage(active, unit)

    def slots(self, code):
        """Load voltage of each slot of a frame at `code`."""
        return [self.load_voltage({way for way in range(len(self.ways)) if coding.way_on(code, way, slot)})
                for slot in range(coding.SLOTS)]

    def fundamental(self, code):
        """Fundamental of a frame at `code`: the mean of its slots, each four whole carrier cycles."""
        return complex(np.mean(self.slots(code)))

    def levels(self, codes=range(coding.LEVELS + 1)):
        return {code: self.fundamental(code) for code in codes}


def from_readings(readings, active_ohms, parked_ohms, balun, states=None):
    """The stage whose ways reproduce the way-alone readings.

    Each source is the way's reading (load voltage phasor with that way alone at full duty,
    the others parked) over the network's transfer in that state. `states`, where given, holds
    each way's factors by the number of ways driving (see Way).
    """
    readings, active_ohms, parked_ohms = list(readings), list(active_ohms), list(parked_ohms)
    if not len(readings) == len(active_ohms) == len(parked_ohms) == balun.ways:
        raise ModelError(f"the model needs a reading and both resistances for each of {balun.ways} ways")
    for name, values in (("reading", readings), ("active resistance", active_ohms), ("parked resistance", parked_ohms)):
        for way, value in enumerate(values):
            if value is None or not cmath.isfinite(value):
                raise ModelError(f"way {way} has no {name}")
    states = [{} for _ in readings] if states is None else list(states)
    if len(states) != balun.ways:
        raise ModelError(f"the model needs the state factors of each of {balun.ways} ways")
    ways = [Way(1.0, active, parked) for active, parked in zip(active_ohms, parked_ohms)]
    probe = Stage(ways, balun)
    sources = [reading / probe.transfer(way, {way}) for way, reading in enumerate(readings)]
    return Stage([Way(source, way.active_ohm, way.parked_ohm, factors)
                  for source, way, factors in zip(sources, ways, states)], balun)


def level_error_lsb(amplitudes):
    """Peak deviation of the amplitudes from their endpoint line, in LSB of that line, and its level."""
    if len(amplitudes) < 3:
        raise ModelError("the level error needs at least three levels")
    levels = sorted(amplitudes)
    low, high = levels[0], levels[-1]
    step = (amplitudes[high] - amplitudes[low]) / (high - low)
    if not step > 0:
        raise ModelError("the transfer does not rise from the lowest to the highest level")
    errors = {level: (amplitudes[level] - amplitudes[low] - step * (level - low)) / step for level in levels}
    worst = max(levels, key=lambda level: abs(errors[level]))
    return abs(errors[worst]), worst


def describe(stage):
    """One line a way: source magnitude and phase, active and parked resistance."""
    return [f"way {index}: source {abs(way.source):.4f} V at {math.degrees(cmath.phase(way.source)):+.2f} deg, "
            f"active {way.active_ohm:.4f} ohm, parked {way.parked_ohm:.4f} ohm"
            for index, way in enumerate(stage.ways)]
