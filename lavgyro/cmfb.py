import cmath
import math
import numbers
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

OVERSHOOT_MAX = 0.23  # of a two-pole loop at 45 degrees of phase margin
SPAN = (1e3, 1e10)  # Hz, where the crossover is searched


class LoopError(ValueError):
    pass


def _all_positive(figures):
    for name, value in vars(figures).items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise LoopError(f"{name} = {value!r} must be a positive number")


@dataclass(frozen=True)
class Loop:
    """Common-mode loop of one net of a node, in SI units.

    The node's common mode integrates the controlled current on its capacitance, the vcmfb line
    is a pole of the amplifier's diode on the line's capacitance, and the path of the controlled
    current into the node is a pole of the controlled cascode on its source node.
    """
    gain: float  # amplifier, V on vcmfb per V of node common mode
    control: float  # A/V that vcmfb drives into the net, all cells of the node together
    node: float  # F of the net's common mode
    line_conductance: float  # S of the amplifier's diode
    line: float  # F of the vcmfb line
    path_conductance: float  # S of the controlled cascode
    path: float  # F of its source node

    def __post_init__(self):
        _all_positive(self)

    @property
    def line_pole(self):
        return self.line_conductance / (2 * math.pi * self.line)

    @property
    def path_pole(self):
        return self.path_conductance / (2 * math.pi * self.path)

    def gain_at(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return (self.gain * self.control / (s * self.node)
                / (1 + s / (2 * math.pi * self.line_pole)) / (1 + s / (2 * math.pi * self.path_pole)))


def crossover(loop):
    """Frequency where the loop gain falls through one."""
    low, high = SPAN
    excess = lambda f: math.log(abs(complex(loop.gain_at(f))))
    if excess(low) < 0 or excess(high) > 0:
        raise LoopError(f"the loop gain does not cross one between {low:g} and {high:g} Hz")
    return brentq(excess, low, high, xtol=1e-6, rtol=1e-12)


def phase_margin(loop):
    """Degrees of phase left at the crossover; the node's integrator takes 90."""
    frequency = crossover(loop)
    return 180 + math.degrees(cmath.phase(complex(loop.gain_at(frequency)))), frequency


def overshoot(margin):
    """Step overshoot of a two-pole loop of the given phase margin in degrees, as a share."""
    if not 0 < margin < 90:
        raise LoopError(f"a phase margin of {margin:g} degrees has no two-pole equivalent")
    # two-pole loop: PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
    target = math.radians(margin)
    critical = math.atan2(2, math.sqrt(math.sqrt(5) - 2))  # damping of one, no overshoot above it
    if target >= critical:
        return 0.0
    damping = brentq(lambda z: math.atan2(2 * z, math.sqrt(math.sqrt(1 + 4 * z**4) - 2 * z**2)) - target,
                     1e-6, 1.0)
    return math.exp(-math.pi * damping / math.sqrt(1 - damping**2)) if damping < 1 else 0.0


def least(margins):
    """The corner and node of the least phase margin, from {(corner, node): degrees}."""
    if not margins:
        raise LoopError("no loop to judge")
    key = min(margins, key=margins.get)
    return key, margins[key]


# LOOP-GAIN RUN

INJECTION = """* LOOP BROKEN AT vcmfb{node} FOR A DOUBLE INJECTION
Vinj vcmfb{node} vcmfb{node}i dc 0 ac {{vinj}}
Iinj 0 vcmfb{node}i dc 0 ac {{iinj}}
"""


def broken(text, name, node):
    """The filter subcircuit of a generated netlist as NAME_cmloop, with node's cells on a line
    fed through an injection source from the node's amplifier."""
    block = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\b.*$", text, re.M | re.S)
    if not block:
        raise LoopError(f"the netlist holds no subcircuit {name}")
    lines = block.group(0).splitlines()
    line = f"vcmfb{node}"
    moved = 0
    for index, item in enumerate(lines):
        fields = item.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "xquad" and line in fields:
            lines[index] = " ".join(f"{line}i" if field == line else field for field in fields)
            moved += 1
    if not moved:
        raise LoopError(f"no cell of {name} sits on {line}")
    amplifiers = [item for item in lines if item.split() and item.split()[-1] != "xquad" and line in item.split()]
    if len(amplifiers) != 1:
        raise LoopError(f"{line} of {name} has {len(amplifiers)} drivers besides the cells, one expected")
    lines[0] = lines[0].replace(f".subckt {name} ", f".subckt {name}_cmloop ", 1)
    lines[-1] = f".ends {name}_cmloop"
    lines.insert(len(lines) - 1, INJECTION.format(node=node).rstrip("\n"))
    return "\n".join(lines) + "\n", moved


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def measured_margin(frequency, loop_gain):
    """Crossover and phase margin of a sampled loop gain, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != loop_gain.size:
        raise LoopError("the loop gain needs at least two frequencies, one value at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the sampled loop gain holds a non-finite value or frequencies out of order")
    magnitude = np.log(np.abs(loop_gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size != 1:
        raise LoopError(f"the loop gain crosses one {falls.size} times downward in the sweep, once expected")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logf = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    phase = np.unwrap(np.angle(loop_gain))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180 + math.degrees(at)
    margin = (margin + 180) % 360 - 180
    return math.exp(logf), margin


# HAND CALCULATION OVER THE CORNERS

# The xquad cell bench on the extracted layout (xquad sign-off of the common-mode mend): current that
# a volt on vcmfb drives into each held output, vcmfb capacitance of one cell, input and output capacitance.
CELL = {
    "tt": (25.84e-6, 316e-15, 114.1e-15, 89.6e-15),
    "slow_hot": (22.75e-6, 304e-15, 114.2e-15, 108.4e-15),
    "slow_cold": (28.40e-6, 318e-15, 112.3e-15, 93.2e-15),
    "fast_cold": (34.21e-6, 348e-15, 117.2e-15, 88.1e-15),
    "fast_hot": (23.84e-6, 317e-15, 118.3e-15, 104.8e-15),
    "sf_cold": (29.81e-6, 332e-15, 113.5e-15, 92.7e-15),
    "fs_cold": (32.30e-6, 333e-15, 115.9e-15, 94.4e-15),
}
OP_COLUMNS = ("line_conductance", "sense", "line_own", "amplifier_input", "path_conductance", "path")
# tuning current of each corner from the filter bench on the schematic (lpf5 sign-off of the common-mode mend)
ITUNE = {"tt": 20.77e-6, "slow_hot": 37.47e-6, "slow_cold": 15.48e-6, "fast_cold": 13.99e-6,
         "fast_hot": 32.85e-6, "sf_cold": 15.26e-6, "fs_cold": 14.40e-6}
IBIAS = 1e-6
AC_POINTS = 101  # 20 a decade from 10 kHz to 1 GHz
VCM = 0.72


def node_loop(cell, amplifier, outputs, inputs):
    """Loop of one net from the cell bench's figures and the amplifier's operating point."""
    control, line_cap, input_cap, output_cap = cell
    return Loop(
        gain=amplifier["sense"] / amplifier["line_conductance"],
        control=outputs * control,
        node=outputs * output_cap + inputs * input_cap + amplifier["amplifier_input"],
        line_conductance=amplifier["line_conductance"],
        line=outputs * line_cap + amplifier["line_own"],
        path_conductance=amplifier["path_conductance"],
        path=amplifier["path"],
    )


def _decks(name, netlist, broken_file, corners, node, cell, modes):
    from .spice import Deck

    decks = []
    for corner in corners:
        context = dict(name=name, netlist=netlist, broken=broken_file, node=node, cell=cell, corner=corner.name,
                       temp=corner.temp, vdd=corner.vdd, libraries=corner.libraries(), vcm=VCM, ibias=IBIAS,
                       itune=ITUNE[corner.name])
        for mode in modes:
            decks.append(Deck(name=f"cmloop_{corner.name}_{mode}", template="cmloop.sp.j2",
                              context=dict(context, mode=mode),
                              columns=("v-sweep", *OP_COLUMNS) if mode == "op" else ("frequency", "ratio_re", "ratio_im"),
                              rows=1 if mode == "op" else AC_POINTS))
    return decks


def study(netlist_path, workdir, *, name="lpf5", node=2, cell="x12", run_corner="tt", jobs=4):
    """Hand calculation at every corner and node, and the loop-gain run at one corner, broken at node."""
    from pathlib import Path

    from . import filter as filters, kit as kits, spec, spice

    text = Path(netlist_path).read_text()
    broken_text, _ = broken(text, name, node)
    broken_file = Path(workdir) / f"{name}_cmloop.spice"
    broken_file.parent.mkdir(parents=True, exist_ok=True)
    broken_file.write_text(broken_text)
    corners = kits.corners()
    unknown = [corner.name for corner in corners if corner.name not in CELL or corner.name not in ITUNE]
    if unknown:
        raise LoopError(f"no cell figures or tuning current for {', '.join(unknown)}")

    decks = _decks(name, Path(netlist_path).resolve(), broken_file.resolve(), corners, node, cell, ["op"])
    decks += _decks(name, Path(netlist_path).resolve(), broken_file.resolve(),
                    [kits.corner(run_corner)], node, cell, ["voltage", "current"])
    results = spice.run_decks(decks, workdir, jobs=jobs)
    found = dict(zip((deck.name for deck in decks), results))

    _, network, _, _ = filters.network(spec.load(spec.DEFAULT))
    from .network import loads
    outputs, inputs = loads(network)
    hand = {}
    for corner in corners:
        amplifier = {key: float(found[f"cmloop_{corner.name}_op"][key][0]) for key in OP_COLUMNS}
        for each in range(1, network.nodes + 1):
            loop = node_loop(CELL[corner.name], amplifier, outputs[each], inputs[each])
            margin, frequency = phase_margin(loop)
            hand[corner.name, each] = (loop, margin, frequency)

    voltage = found[f"cmloop_{run_corner}_voltage"]
    current = found[f"cmloop_{run_corner}_current"]
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise LoopError("the two injection runs did not sweep the same frequencies")
    loop_gain = double_injection(voltage["ratio_re"] + 1j * voltage["ratio_im"],
                                 current["ratio_re"] + 1j * current["ratio_im"])
    run = measured_margin(voltage["frequency"], loop_gain)
    return hand, run


def report(hand, run, node=2, run_corner="tt"):
    lines = [f"{'corner':<10} {'node':>4} {'gain':>6} {'fu MHz':>7} {'line MHz':>8} {'path MHz':>8} "
             f"{'PM deg':>7} {'overshoot':>9}"]
    for (corner, each), (loop, margin, frequency) in hand.items():
        lines.append(f"{corner:<10} {each:>4} {loop.gain:>6.3f} {frequency / 1e6:>7.2f} {loop.line_pole / 1e6:>8.2f} "
                     f"{loop.path_pole / 1e6:>8.1f} {margin:>7.1f} {100 * overshoot(margin):>8.1f}%")
    (corner, each), margin = least({key: value[1] for key, value in hand.items()})
    lines.append(f"least phase margin by hand: {margin:.1f} degrees at {corner}, node {each}")
    frequency, measured = run
    loop, by_hand, crossing = hand[run_corner, node]
    lines.append(f"loop-gain run at {run_corner}, node {node}: crossover {frequency / 1e6:.2f} MHz, phase margin "
                 f"{measured:.1f} degrees; by hand {crossing / 1e6:.2f} MHz and {by_hand:.1f} degrees")
    return "\n".join(lines)


# COUPLED LOOPS OF THE FIVE NODES

@dataclass(frozen=True)
class Node:
    """Common mode of one node pair, both nets together, in SI units.

    The proportional path is the amplifier on the vcmfb line with its line and path poles, and the
    integrating path draws integrator/s amperes a volt through the node's fixed load line.
    """
    capacitance: float  # F
    conductance: float  # S of the proportional path at low frequency
    line_pole: float  # Hz
    path_pole: float  # Hz
    integrator: float  # S/s

    def __post_init__(self):
        _all_positive(self)

    def admittance(self, rate):
        """Current the node draws a volt of its own common mode, at complex frequency rate in 1/s."""
        rate = np.asarray(rate, dtype=complex)
        line, path = 2 * math.pi * self.line_pole, 2 * math.pi * self.path_pole
        return (rate * self.capacitance + self.conductance / ((1 + rate / line) * (1 + rate / path))
                + self.integrator / rate)


@dataclass(frozen=True)
class Mode:
    rate: complex  # 1/s
    pattern: tuple  # common mode of each node, the largest 1

    @property
    def frequency(self):
        return abs(self.rate.imag) / (2 * math.pi)

    @property
    def decay(self):
        """Decay rate in 1/s; negative for a mode that grows."""
        return -self.rate.real

    @property
    def quality(self):
        return abs(self.rate) / (2 * self.decay) if self.decay > 0 else math.inf


def _coupling(coupling, size):
    matrix = np.asarray(coupling, dtype=float)
    if matrix.shape != (size, size) or not np.all(np.isfinite(matrix)) or np.any(matrix < 0):
        raise LoopError(f"the coupling must be a {size} by {size} matrix of non-negative conductances")
    return matrix


def modes(nodes, coupling):
    """Natural frequencies and patterns of the coupled common modes, least damped first.

    coupling[k][j] is the current that node j's common mode draws from node k a volt, summed over the
    cells whose inputs sit on j and outputs on k. Each row of the admittance matrix is multiplied by
    s (1 + s/line)(1 + s/path), which leaves a matrix polynomial of degree four whose roots are the
    zeros of the admittance's determinant.
    """
    if not nodes:
        raise LoopError("no node to judge")
    size = len(nodes)
    gc = _coupling(coupling, size)
    scale = 2 * math.pi * 1e6  # rates in radians a microsecond keep the companion matrix balanced
    terms = np.zeros((5, size, size))
    for k, node in enumerate(nodes):
        a, b = scale / (2 * math.pi * node.line_pole), scale / (2 * math.pi * node.path_pole)
        # s (1 + a s)(1 + b s) = s + (a + b) s^2 + a b s^3, with s in units of scale
        factor = np.array([0.0, 1.0, a + b, a * b])
        capacitance = node.capacitance * scale
        integrator = node.integrator / scale
        for power, weight in enumerate(factor):
            terms[power + 1, k, k] += capacitance * weight
            terms[power, k, :] += gc[k] * weight
            if power >= 1:
                terms[power - 1, k, k] += integrator * weight
        terms[1, k, k] += node.conductance
    order = 4
    top = np.zeros((order * size, order * size))
    top[: (order - 1) * size, size:] = np.eye((order - 1) * size)
    top[(order - 1) * size:, :] = -np.hstack([terms[power] for power in range(order)])
    bottom = np.eye(order * size)
    bottom[(order - 1) * size:, (order - 1) * size:] = terms[order]
    from scipy.linalg import eig

    rates, vectors = eig(top, bottom)
    found = []
    for rate, vector in zip(rates, vectors.T):
        if not np.isfinite(rate) or rate.imag < -1e-9 * abs(rate):
            continue
        pattern = vector[:size]
        pattern = pattern / pattern[np.argmax(np.abs(pattern))]
        found.append(Mode(complex(rate) * scale, tuple(float(value) for value in pattern.real)))
    if len(found) < size:
        raise LoopError("the coupled loops gave fewer modes than nodes")
    return sorted(found, key=lambda mode: mode.decay)


def coupling_margin(nodes, coupling, largest=64.0):
    """Factor on every cell's gc at which the least damped mode stops decaying.

    Zero when a mode grows without any coupling, and largest when none grows up to that factor.
    """
    decays = lambda factor: modes(nodes, factor * np.asarray(coupling, dtype=float))[0].decay
    if decays(0.0) <= 0:
        return 0.0
    if decays(largest) > 0:
        return largest
    return brentq(decays, 0.0, largest, xtol=1e-6, rtol=1e-9)


CELL_FIGURES = ("gc", "cin", "cout", "ctlgm", "ctlcap", "loadgm", "loadcap", "pathg", "pathc")
AMPLIFIER_FIGURES = ("gain", "lineg", "lineown", "otag", "ampcap")


@dataclass(frozen=True)
class Topology:
    nets: dict  # node: (plus net, minus net), as the top level of the modes deck names them
    cells: tuple  # (cell, input node or None, output node)
    amplifiers: dict  # node: CMFB instance

    @property
    def columns(self):
        return (*(f"{cell}_{figure}" for cell, _, _ in self.cells for figure in CELL_FIGURES),
                *(f"{amplifier}_{figure}" for amplifier in self.amplifiers.values() for figure in AMPLIFIER_FIGURES))


def topology(text, name):
    """Nodes, cells and CMFB amplifiers of the filter subcircuit of a generated netlist."""
    block = re.search(rf"^\.subckt {re.escape(name)} (.*?)$(.*?)^\.ends {re.escape(name)}\b", text, re.M | re.S)
    if not block:
        raise LoopError(f"the netlist holds no subcircuit {name}")
    ports = block.group(1).split()
    if ports[:4] != ["inp", "inn", "outp", "outn"]:
        raise LoopError(f"{name} does not begin with the ports inp inn outp outn")
    lines = [line.split() for line in block.group(2).splitlines() if line.strip() and not line.startswith("*")]
    node_of, nets, amplifiers = {}, {}, {}
    for fields in lines:
        if fields[-1] != "lpf5_cmfb":
            continue
        found = len(fields) == 11 and re.fullmatch(r"vcmfb(\d+)", fields[4])
        if not found:
            raise LoopError(f"unexpected CMFB line in {name}: {' '.join(fields)}")
        node = int(found.group(1))
        plus, minus = fields[1], fields[2]
        node_of[plus] = node_of[minus] = node
        nets[node] = tuple(net if net in ports else f"xf.{net}" for net in (plus, minus))
        amplifiers[node] = fields[0].lower()
    cells = []
    for fields in lines:
        if fields[-1] != "xquad":
            continue
        if len(fields) != 15:
            raise LoopError(f"unexpected cell line in {name}: {' '.join(fields)}")
        source, drain = fields[1], fields[3]
        if drain not in node_of:
            raise LoopError(f"cell {fields[0]} of {name} drives {drain}, which no CMFB amplifier senses")
        if source not in node_of and source not in ("inp", "inn"):
            raise LoopError(f"cell {fields[0]} of {name} senses {source}, which is neither a node nor the input")
        cells.append((fields[0].lower(), node_of.get(source), node_of[drain]))
    if not cells or sorted(nets) != list(range(1, len(nets) + 1)):
        raise LoopError(f"{name} has no cells, or its nodes are not numbered from 1 without a gap")
    return Topology(dict(sorted(nets.items())), tuple(cells), dict(sorted(amplifiers.items())))


def assemble(values, shape):
    """Node figures and the coupling matrix from the operating point of every cell and amplifier."""
    size = len(shape.nets)
    figure = lambda owner, name: float(np.asarray(values[f"{owner}_{name}"]).reshape(-1)[0])
    gc = np.zeros((size, size))
    nodes = []
    for node in range(1, size + 1):
        outputs = [cell for cell, _, drain in shape.cells if drain == node]
        inputs = [cell for cell, source, _ in shape.cells if source == node]
        amplifier = shape.amplifiers[node]
        capacitance = 2 * (sum(figure(cell, "cout") for cell in outputs) + sum(figure(cell, "cin") for cell in inputs)
                           + figure(amplifier, "ampcap"))
        control = 2 * sum(figure(cell, "ctlgm") for cell in outputs)
        line = 2 * sum(figure(cell, "ctlcap") for cell in outputs) + figure(amplifier, "lineown")
        path = np.mean([figure(cell, "pathg") / figure(cell, "pathc") for cell in outputs]) / (2 * math.pi)
        # both sensing pairs of the OTA move its output by 2 gm a volt, onto the main loads' gates
        integrator = (2 * figure(amplifier, "otag") * sum(figure(cell, "loadgm") for cell in outputs)
                      / sum(figure(cell, "loadcap") for cell in outputs))
        nodes.append(Node(capacitance=capacitance, conductance=figure(amplifier, "gain") * control,
                          line_pole=figure(amplifier, "lineg") / (2 * math.pi * line), path_pole=path,
                          integrator=integrator))
    for cell, source, drain in shape.cells:
        if source is not None:
            gc[drain - 1, source - 1] += figure(cell, "gc")
    return nodes, gc


# KICKED RUN

KICK = 10e-6  # A for 1 ns into each net, 10 fC a net as in the filter bench
KICK_AT = 0.5e-6
KICK_STEP = 2e-9
KICK_STOP = 4.5e-6
FIT_WINDOW = (1.0e-6, 4.0e-6)  # after the kick, once the fast modes have gone
FIT_STEP = 25e-9
FIT_ORDER = 3  # roots fitted, of which the slowest is kept
DECAY_TOLERANCE = 0.3  # share of the modelled decay rate within which the kicked run must fall
PATTERN_MATCH = 0.9  # least normalised inner product of the two patterns
SIGN_FLOOR = 0.15  # share of a pattern's largest entry from which a node's sign must agree


def fit_slowest(time, traces, window=FIT_WINDOW, step=FIT_STEP, order=FIT_ORDER, start=KICK_AT):
    """Slowest mode in a kicked run, by linear prediction over every node at once (Prony).

    traces holds one column a node. Each column less its value before the kick is decimated onto
    the step, the prediction coefficients common to all nodes are fitted by least squares, and the
    amplitudes of each node on every root follow from a second fit. Returns the rate in 1/s and the
    pattern, its largest entry 1.
    """
    time = np.asarray(time, dtype=float)
    traces = np.asarray(traces, dtype=float)
    if time.ndim != 1 or traces.ndim != 2 or traces.shape[0] != time.size or time.size < 3:
        raise LoopError("the kicked run needs a time column and one column a node, of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(traces))) or np.any(np.diff(time) <= 0):
        raise LoopError("the kicked run holds a non-finite value or times out of order")
    before = time < start
    if not np.any(before):
        raise LoopError(f"the kicked run has no point before the kick at {start:g} s")
    first, last = start + window[0], start + window[1]
    if time[0] > first or time[-1] < last:
        raise LoopError(f"the kicked run does not span {first:g} to {last:g} s")
    rest = traces[before][-1]
    grid = np.arange(first, last + step / 2, step)
    samples = np.stack([np.interp(grid, time, traces[:, node] - rest[node]) for node in range(traces.shape[1])])
    if grid.size < 4 * order:
        raise LoopError("the fit window holds too few points for the prediction order")
    rows = [samples[:, index - order:index][:, ::-1] for index in range(order, grid.size)]
    design = np.concatenate(rows, axis=0)
    target = samples[:, order:].T.reshape(-1)
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    roots = np.roots(np.concatenate([[1.0], -coefficients]))
    if np.any(roots == 0):
        raise LoopError("the kicked run left a prediction root at zero")
    rates = np.log(roots.astype(complex)) / step
    powers = roots[np.newaxis, :] ** np.arange(grid.size)[:, np.newaxis]
    amplitudes, *_ = np.linalg.lstsq(powers, samples.T.astype(complex), rcond=None)
    slowest = int(np.argmin(-rates.real + 1e-3 * np.abs(rates.imag)))
    pattern = amplitudes[slowest]
    pattern = pattern / pattern[np.argmax(np.abs(pattern))]
    return complex(rates[slowest]), tuple(float(value) for value in pattern.real)


def agreement(modelled, rate, pattern):
    """Decay ratio and pattern match of a kicked run against a modelled mode, and whether they agree.

    They agree when the decay rates are within DECAY_TOLERANCE of each other, the normalised inner
    product of the patterns is PATTERN_MATCH or more, and every node that carries SIGN_FLOOR or more
    of either pattern has the same sign in both.
    """
    if modelled.decay == 0:
        raise LoopError("a modelled mode without decay has nothing to compare against")
    model = np.asarray(modelled.pattern, dtype=float)
    run = np.asarray(pattern, dtype=float)
    if model.shape != run.shape or not (np.all(np.isfinite(model)) and np.all(np.isfinite(run))):
        raise LoopError("the two patterns must be finite and have the same node count")
    if not np.any(model) or not np.any(run):
        raise LoopError("a pattern of zeros has no shape to compare")
    ratio = -complex(rate).real / modelled.decay
    match = float(model @ run / (np.linalg.norm(model) * np.linalg.norm(run)))
    carried = (np.abs(model) >= SIGN_FLOOR) | (np.abs(run) >= SIGN_FLOOR)
    signs = bool(np.all(np.sign(model[carried]) == np.sign(run[carried])))
    return ratio, match, abs(ratio - 1) <= DECAY_TOLERANCE and match >= PATTERN_MATCH and signs


# COUPLED STUDY OVER THE CORNERS

ADMITTANCE_SPAN = (1e5, 1e7)  # Hz of the AC runs that inject into one node at a time
ADMITTANCE_POINTS = 10  # a decade, so that 1 MHz is one of the points
AT = 1e6  # Hz where the admittances are compared


def _context(name, netlist, shape, corner):
    return dict(name=name, netlist=netlist, corner=corner.name, temp=corner.temp, vdd=corner.vdd,
                libraries=corner.libraries(), vcm=VCM, ibias=IBIAS, itune=ITUNE[corner.name],
                cells=[cell for cell, _, _ in shape.cells], amplifiers=list(shape.amplifiers.values()),
                nets=list(shape.nets.items()))


def _op_deck(name, netlist, shape, corner):
    from .spice import Deck

    return Deck(name=f"cmmodes_{corner.name}_op", template="cmmodes.sp.j2",
                context=dict(_context(name, netlist, shape, corner), mode="op", columns=shape.columns),
                columns=("v-sweep", *shape.columns), rows=1)


def _admittance_decks(name, netlist, shape, corner):
    from .spice import Deck

    low, high = ADMITTANCE_SPAN
    rows = round(ADMITTANCE_POINTS * math.log10(high / low)) + 1
    columns = ("frequency", *(f"cm{node}_{part}" for node in shape.nets for part in ("re", "im")))
    return [Deck(name=f"cmmodes_{corner.name}_y{node}", template="cmmodes.sp.j2",
                 context=dict(_context(name, netlist, shape, corner), mode="admittance", kicked=shape.nets[node],
                              points=ADMITTANCE_POINTS, start=low, stop=high),
                 columns=columns, rows=rows)
            for node in shape.nets]


def _kick_deck(name, netlist, shape, corner, node):
    from .spice import Deck

    return Deck(name=f"cmmodes_{corner.name}_kick{node}", template="cmmodes.sp.j2",
                context=dict(_context(name, netlist, shape, corner), mode="kick", kick=KICK, kick_at=KICK_AT,
                             step=KICK_STEP, stop=KICK_STOP, kicked=shape.nets[node]),
                columns=("time", *(f"cm{each}" for each in shape.nets)), rows=round(KICK_STOP / KICK_STEP) + 1)


def measured_admittance(columns, size):
    """Frequencies and the common-mode admittance matrix from the AC runs, one run a node."""
    frequency = np.asarray(columns[0]["frequency"], dtype=float)
    impedance = np.zeros((frequency.size, size, size), dtype=complex)
    for injected, table in enumerate(columns):
        if not np.allclose(table["frequency"], frequency):
            raise LoopError("the injection runs did not sweep the same frequencies")
        for node in range(size):
            impedance[:, node, injected] = table[f"cm{node + 1}_re"] + 1j * table[f"cm{node + 1}_im"]
    if not np.all(np.isfinite(impedance)):
        raise LoopError("an injection run gave a non-finite node voltage")
    return frequency, np.linalg.inv(impedance)


def modelled_admittance(nodes, coupling, frequency):
    rate = 2j * math.pi * np.asarray(frequency, dtype=float)
    matrix = np.broadcast_to(np.asarray(coupling, dtype=complex), (rate.size, len(nodes), len(nodes))).copy()
    for index, node in enumerate(nodes):
        matrix[:, index, index] += node.admittance(rate)
    return matrix


def coupled(netlist_path, workdir, *, name="lpf5", kick_corner="slow_hot", jobs=4):
    """Modes of the coupled common-mode loops at every corner, the AC admittance they come from,
    and one kicked run at kick_corner, kicked on the node that carries most of its least damped mode."""
    from pathlib import Path

    from . import kit as kits, spice

    netlist = Path(netlist_path).resolve()
    shape = topology(netlist.read_text(), name)
    corners = kits.corners()
    unknown = [corner.name for corner in corners if corner.name not in ITUNE]
    if unknown:
        raise LoopError(f"no tuning current for {', '.join(unknown)}")
    chosen = [corner for corner in corners if corner.name == kick_corner]
    if not chosen:
        raise LoopError(f"no corner named {kick_corner!r}")
    decks = []
    for corner in corners:
        decks += [_op_deck(name, netlist, shape, corner), *_admittance_decks(name, netlist, shape, corner)]
    results = dict(zip((deck.name for deck in decks), spice.run_decks(decks, workdir, jobs=jobs)))
    found = {}
    for corner in corners:
        nodes, gc = assemble(results[f"cmmodes_{corner.name}_op"], shape)
        measured = measured_admittance([results[f"cmmodes_{corner.name}_y{node}"] for node in shape.nets],
                                       len(shape.nets))
        found[corner.name] = Corner(nodes, gc, modes(nodes, gc), *measured)
    least = found[kick_corner].modes[0]
    node = int(np.argmax(np.abs(least.pattern))) + 1
    [kick] = spice.run_decks([_kick_deck(name, netlist, shape, chosen[0], node)], workdir, jobs=1)
    traces = np.stack([kick[f"cm{each}"] for each in shape.nets], axis=1)
    return found, (node, *fit_slowest(kick["time"], traces))


@dataclass(frozen=True)
class Corner:
    nodes: list
    coupling: np.ndarray
    modes: list
    frequency: np.ndarray  # of the AC runs
    admittance: np.ndarray  # measured, one matrix a frequency


def _pattern(values):
    return " ".join(f"{value:+.2f}" for value in values)


def coupled_report(found, kicked, kick_corner="slow_hot", shown=5):
    """The model's figures beside the AC runs', the least damped modes of every corner and the kick."""
    lines = ["node figures at 1 MHz, model / AC run: the node's own conductance and susceptance over omega, and the",
             "conductance from its first neighbour",
             f"{'corner':<10} {'node':>4} {'own uS':>13} {'own fF':>13} {'coupling uS':>13}"]
    for corner, entry in found.items():
        at = int(np.argmin(np.abs(entry.frequency - AT)))
        model = modelled_admittance(entry.nodes, entry.coupling, entry.frequency)
        for index in range(len(entry.nodes)):
            neighbours = [other for other in range(len(entry.nodes)) if other != index and entry.coupling[index, other] > 0]
            coupling = " ".join(f"{entry.coupling[index, other] * 1e6:.2f}/{entry.admittance[at, index, other].real * 1e6:.2f}"
                                for other in neighbours[:1])
            own = f"{model[at, index, index].real * 1e6:.2f}/{entry.admittance[at, index, index].real * 1e6:.2f}"
            omega = 2 * math.pi * entry.frequency[at]
            reactive = (f"{model[at, index, index].imag / omega * 1e15:.0f}/"
                        f"{entry.admittance[at, index, index].imag / omega * 1e15:.0f}")
            lines.append(f"{corner:<10} {index + 1:>4} {own:>13} {reactive:>13} {coupling:>13}")
    lines += ["", f"{'corner':<10} {'decay 1/us':>10} {'f MHz':>6} {'Q':>6}  pattern"]
    for corner, entry in found.items():
        for mode in entry.modes[:shown]:
            quality = "grows" if mode.decay <= 0 else f"{mode.quality:.2f}"
            lines.append(f"{corner:<10} {mode.decay / 1e6:>10.3f} {mode.frequency / 1e6:>6.3f} {quality:>6}  "
                         f"{_pattern(mode.pattern)}")
    lines += ["", "factor on every cell's gc at which the least damped mode stops decaying:",
              "  ".join(f"{corner} {coupling_margin(entry.nodes, entry.coupling):.2f}" for corner, entry in found.items())]
    corner, mode = min(((corner, entry.modes[0]) for corner, entry in found.items()), key=lambda item: item[1].decay)
    lines.append(f"least damped: {mode.decay / 1e6:.3f} 1/us at {corner}, {mode.frequency / 1e6:.3f} MHz, "
                 f"pattern {_pattern(mode.pattern)}")
    node, rate, pattern = kicked
    modelled = found[kick_corner].modes[0]
    ratio, match, agree = agreement(modelled, rate, pattern)
    lines.append(f"kicked run at {kick_corner}, node {node}: decay {-rate.real / 1e6:.3f} 1/us, "
                 f"{abs(rate.imag) / 2e6 / math.pi:.3f} MHz, pattern {_pattern(pattern)}")
    lines.append(f"against the least damped mode there: {ratio:.2f} of its decay, pattern match {match:.3f}, "
                 + ("agrees" if agree else "DISAGREES"))
    return "\n".join(lines), agree
