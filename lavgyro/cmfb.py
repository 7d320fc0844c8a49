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
        for name, value in vars(self).items():
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value!r} must be a positive number")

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

# The xquad cell bench on the extracted layout (signoff run at commit 1c62fcf): current that a volt
# on vcmfb drives into each held output, vcmfb capacitance of one cell, input and output capacitance.
CELL = {
    "tt": (15.6e-6, 271e-15, 114.1e-15, 86.1e-15),
    "slow_hot": (13.7e-6, 261e-15, 114.2e-15, 103.9e-15),
    "slow_cold": (17.3e-6, 276e-15, 112.3e-15, 89.7e-15),
    "fast_cold": (21.2e-6, 304e-15, 117.2e-15, 84.8e-15),
    "fast_hot": (14.3e-6, 271e-15, 118.3e-15, 100.6e-15),
    "sf_cold": (18.2e-6, 288e-15, 113.5e-15, 89.4e-15),
    "fs_cold": (19.9e-6, 291e-15, 115.9e-15, 91.0e-15),
}
OP_COLUMNS = ("line_conductance", "sense", "line_own", "amplifier_input", "path_conductance", "path")
# tuning current of each corner from the filter bench on the schematic (lpf5 signoff run of this issue)
ITUNE = {"tt": 20.41e-6, "slow_hot": 36.59e-6, "slow_cold": 15.26e-6, "fast_cold": 13.73e-6,
         "fast_hot": 31.99e-6, "sf_cold": 15.01e-6, "fs_cold": 14.16e-6}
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
