import math
import numbers
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .gyrator import Network


SPAN_DECADES = 2  # the corner search runs this far each side of its estimate
# The response of an order-N low-pass falls by about N decades per decade above its corner, so the top
# of the search must stay in the normal range of a double.
ORDER_MAX = int(-math.log10(sys.float_info.min) / SPAN_DECADES)


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    """What one real cell brings to the network, in the network's single-ended terms.

    A differential cell whose outputs each see ro to ground presents 2*ro across the pair, and
    parasitics of c per net present c/2; the caller converts.
    """
    gm: float  # A/V
    ro: float = math.inf  # ohm at each output
    g_in: float = 0.0  # S that each input draws
    c_out: float = 0.0  # F that each output adds to its node
    c_in: float = 0.0  # F that each input adds to its node
    zero: float = math.inf  # rad/s, the lead of the shift resistor
    pole: float = math.inf  # rad/s, the pole at the quad drains


@dataclass
class Response:
    frequency: np.ndarray
    gain: np.ndarray  # complex, output node over input
    dc: float = field(init=False)

    def __post_init__(self):
        self.dc = float(abs(self.gain[0]))

    def db(self):
        return 20 * np.log10(np.abs(self.gain) / self.dc)


def _positive(name, value, allow_infinite=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
        raise NetworkError(f"{name} = {value!r} is not a number")
    if value <= 0 or (math.isinf(value) and not allow_infinite):
        raise NetworkError(f"{name} = {value!r} must be positive" + ("" if allow_infinite else " and finite"))
    return float(value)


def check(network, cell):
    if not isinstance(network, Network) or network.nodes < 1:
        raise NetworkError("no gm-C network to analyse")
    if set(network.capacitors) != set(range(1, network.nodes + 1)):
        raise NetworkError(f"capacitors are given on nodes {sorted(network.capacitors)}, "
                           f"the network has 1..{network.nodes}")
    for node, value in network.capacitors.items():
        _positive(f"capacitor on node {node}", value)
    for item in network.cells:
        if not 1 <= item.node <= network.nodes or (item.source != "in" and not 1 <= item.source <= network.nodes):
            raise NetworkError(f"cell {item.name} joins nodes outside 1..{network.nodes}")
        if item.sign not in (1, -1):
            raise NetworkError(f"cell {item.name} has sign {item.sign!r}")
    _positive("gm", cell.gm)
    _positive("ro", cell.ro, allow_infinite=True)
    for name in ("g_in", "c_out", "c_in"):
        value = getattr(cell, name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise NetworkError(f"{name} = {value!r} must be zero or positive")
    _positive("zero", cell.zero, allow_infinite=True)
    _positive("pole", cell.pole, allow_infinite=True)


# NODAL ANALYSIS

def loads(network):
    """Cell outputs and cell inputs on each node; the filter input is driven from outside."""
    outputs = {node: 0 for node in range(1, network.nodes + 1)}
    inputs = dict(outputs)
    for item in network.cells:
        outputs[item.node] += 1
        if item.source != "in":
            inputs[item.source] += 1
    return outputs, inputs


def response(network, cell, frequency, capacitors=None):
    """Output node over the input at each frequency, from the nodal matrix."""
    check(network, cell)
    capacitors = network.capacitors if capacitors is None else capacitors
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if (frequency < 0).any():
        raise NetworkError("frequencies must not be negative")
    outputs, inputs = loads(network)
    size = network.nodes
    gains = np.empty(frequency.size, dtype=complex)
    for index, f in enumerate(frequency):
        s = 2j * math.pi * f
        gm = cell.gm * (1 + s / cell.zero) / (1 + s / cell.pole)
        matrix = np.zeros((size, size), dtype=complex)
        drive = np.zeros(size, dtype=complex)
        for node in range(1, size + 1):
            shunt = capacitors[node] + outputs[node] * cell.c_out + inputs[node] * cell.c_in
            matrix[node - 1, node - 1] += s * shunt + outputs[node] / cell.ro + inputs[node] * cell.g_in
        for item in network.cells:
            if item.source == "in":
                drive[item.node - 1] += item.sign * gm
            else:
                matrix[item.node - 1, item.source - 1] -= item.sign * gm
        gains[index] = np.linalg.solve(matrix, drive)[size - 1]
    return Response(frequency, gains)


def corner(network, cell, capacitors=None, guess=None):
    """-3 dB frequency below the DC gain, by bisection on a log scale."""
    check(network, cell)
    # the g-values of a Butterworth ladder multiply to 2, so the geometric mean of its capacitors is
    # close to gm/(2 pi fc) at any order
    if guess is None:
        values = list((network.capacitors if capacitors is None else capacitors).values())
        guess = cell.gm / (2 * math.pi * math.exp(sum(math.log(value) for value in values) / len(values)))
    low, high = guess / 10**SPAN_DECADES, guess * 10**SPAN_DECADES

    def drop(f):
        found = response(network, cell, [0.0, f], capacitors)
        return float(found.db()[1]) + 10 * math.log10(2)

    if drop(low) < 0 or drop(high) > 0:
        raise NetworkError(f"no -3 dB corner within {SPAN_DECADES} decades of the estimate")
    return math.exp(brentq(lambda x: drop(math.exp(x)), math.log(low), math.log(high),
                           xtol=1e-12, rtol=1e-13, maxiter=200))


def shape(network, cell, fc, capacitors=None, points=200):
    """Largest deviation from the DC gain up to fc/2, and the attenuation at 2 fc, both in dB."""
    band = np.linspace(0.0, fc / 2, points)
    found = response(network, cell, np.append(band, 2 * fc), capacitors)
    levels = found.db()
    return float(np.max(np.abs(levels[:-1]))), float(-levels[-1])


# SECOND SIMULATION

MATCH = 1e-8  # relative, wrdata prints nine digits
BAND_STEPS = 100  # fewest steps from DC to fc/2


def _value(number):
    # the comparison with the nodal analysis is held to a few ppm, so values keep 15 digits
    return f"{number:.15g}"


def network_deck(network, cell, fc, *, per_decade=2000, span=(1e-2, 1e1), points=200):
    """ngspice deck of the same network with every term of the cell.

    Each transconductor takes its control from a net at v(source)(1 + s/zero)/(1 + s/pole). The
    sweep holds a log part for the corner, a linear band from DC to fc/2 and the point at 2 fc."""
    from .spice import Deck

    check(network, cell)
    fc = _positive("fc", fc)
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 2:
        raise NetworkError(f"points = {points!r} must be a whole number of 2 or more")
    outputs, inputs = loads(network)
    reference = 1 / (2 * math.pi * min(network.capacitors.values()) / cell.gm)
    start, stop = reference * span[0], reference * span[1]

    node_list = []
    for node in range(1, network.nodes + 1):
        shunt = network.capacitors[node] + outputs[node] * cell.c_out + inputs[node] * cell.c_in
        node_list.append(dict(
            number=node,
            capacitance=_value(shunt),
            output_resistance=_value(cell.ro / outputs[node]) if math.isfinite(cell.ro) and outputs[node] else None,
            input_resistance=_value(1 / (inputs[node] * cell.g_in)) if inputs[node] and cell.g_in else None,
        ))

    controls = [dict(name=str(source), net="in" if source == "in" else f"n{source}",
                     inductance=_value(1 / cell.zero) if math.isfinite(cell.zero) else None,
                     capacitance=_value(1 / cell.pole) if math.isfinite(cell.pole) else None)
                for source in dict.fromkeys(item.source for item in network.cells)]
    cells = [dict(node=item.node, control=f"ctrl_{item.source}", gm=_value(item.sign * cell.gm))
             for item in network.cells]

    rows = int(round(per_decade * math.log10(stop / start))) + 1 + points + 1
    return Deck(name="gmc_network", template="gmc_network.sp.j2", columns=("frequency", "magnitude"), rows=rows,
                context=dict(nodes=network.nodes, node_list=node_list, controls=controls, cells=cells,
                             per_decade=per_decade, start=_value(start), stop=_value(stop), points=points,
                             band=_value(fc / 2), far=_value(2 * fc)))


def run_network_deck(deck, workdir):
    """Frequencies from DC upwards and the output magnitudes of a network deck."""
    from .spice import run_decks

    table = run_decks([deck], workdir, jobs=1)[0]
    order = np.argsort(table["frequency"], kind="stable")
    return table["frequency"][order], table["magnitude"][order]


def simulate(network, cell, fc, *, workdir, per_decade=2000, span=(1e-2, 1e1), points=200):
    """AC of the same network in ngspice, with gm, ro, input conductance, parasitics, zero and pole."""
    deck = network_deck(network, cell, fc, per_decade=per_decade, span=span, points=points)
    return run_network_deck(deck, workdir)


def _sweep(frequency, magnitude):
    try:
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.asarray(magnitude, dtype=float)
    except (TypeError, ValueError):
        raise NetworkError("the simulated sweep is not a pair of number columns") from None
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise NetworkError("the simulated sweep needs frequency and magnitude columns of equal length, "
                           "two points or more")
    if not (np.isfinite(frequency).all() and np.isfinite(magnitude).all()):
        raise NetworkError("the simulated sweep holds values that are not finite")
    if (magnitude <= 0).any():
        raise NetworkError("the simulated magnitudes must be positive")
    if frequency[0] < 0 or (np.diff(frequency) < 0).any():
        raise NetworkError("the simulated frequencies must start at 0 Hz or above and rise")
    return frequency, magnitude


def simulated_corner(frequency, magnitude):
    """-3 dB frequency below the first point's level, by interpolation in dB against log f."""
    frequency, magnitude = _sweep(frequency, magnitude)
    level = 20 * np.log10(magnitude / magnitude[0])
    target = -10 * math.log10(2)
    below = np.flatnonzero(level < target)
    if below.size == 0 or below[0] == 0 or frequency[below[0] - 1] <= 0:
        raise NetworkError("the simulated response has no -3 dB corner inside its sweep")
    index = below[0]
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def simulated_shape(frequency, magnitude, fc):
    """Largest deviation from the DC level up to fc/2, and the attenuation at 2 fc, both in dB."""
    frequency, magnitude = _sweep(frequency, magnitude)
    fc = _positive("fc", fc)
    if frequency[0] != 0:
        raise NetworkError("the simulated sweep has no point at DC")
    level = 20 * np.log10(magnitude / magnitude[0])

    edge = fc / 2
    band = frequency <= edge * (1 + MATCH)
    if abs(frequency[band][-1] - edge) > MATCH * edge:
        raise NetworkError(f"the simulated band does not reach fc/2 = {edge:.6g} Hz")
    widest = float(np.diff(frequency[band]).max())
    if widest > edge / BAND_STEPS:
        raise NetworkError(f"the simulated band has a step of {widest:.6g} Hz, "
                           f"more than fc/2 over {BAND_STEPS}")

    far = np.flatnonzero(np.abs(frequency - 2 * fc) <= MATCH * 2 * fc)
    if far.size == 0:
        raise NetworkError(f"the simulated sweep has no point at 2 fc = {2 * fc:.6g} Hz")
    return float(np.max(np.abs(level[band]))), float(-level[far[0]])


# SYMBOLIC

def transfer(order):
    """Output over input of the normalised ideal network (gm = 1, C = g), a rational function of s."""
    import lcapy
    import sympy

    from . import gyrator, prototype

    elements = prototype.ladder(order)
    lines = ["Vin in 0 1"]
    for element in elements:
        lines.append(f"C{element.position} n{element.position} 0 {{{sympy.nsimplify(element.g)}}}")
    for index, item in enumerate(gyrator.cells(order), start=1):
        source = "in" if item.source == "in" else f"n{item.source}"
        # lcapy's G with the node first pushes its current into that node
        lines.append(f"G{index} n{item.node} 0 {source} 0 {item.sign}")
    circuit = lcapy.Circuit("\n".join(lines))
    return sympy.simplify(circuit.transfer("in", 0, f"n{order}", 0).sympy)
