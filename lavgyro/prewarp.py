import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import network as nodal
from .kit import ROOT, read_toml

LIMITS = ROOT / "signoff" / "lpf5.limits.toml"
SEARCH_STEPS = 40  # bisection steps of a search, about 1e-12 of its span


class PrewarpError(ValueError):
    pass


@dataclass(frozen=True)
class Rows:
    ripple_max: float  # dB up to fc/2
    stopband_min: float  # dB at 2 fc


@dataclass(frozen=True)
class Prewarp:
    fc: float
    scale: float  # factor on every ideal capacitor
    capacitors: dict  # F to place on each node, parasitics taken off
    corner_before: float  # Hz with the ideal capacitors
    corner_after: float
    ripple: float
    stopband: float
    shortfall: dict  # row: dB by which it is missed

    @property
    def feasible(self):
        return not self.shortfall


def rows(path=LIMITS):
    """The filter's pass-band and stop-band rows, as the specification writes them."""
    table = read_toml(path, PrewarpError)
    found = {row["name"]: row for row in table.get("spec", [])}
    try:
        return Rows(ripple_max=float(found["passband"]["max"]), stopband_min=float(found["stopband"]["min"]))
    except KeyError as missing:
        raise PrewarpError(f"{path}: no {missing.args[0]} in the filter's rows") from None


def parasitics(network, cell):
    outputs, inputs = nodal.loads(network)
    return {node: outputs[node] * cell.c_out + inputs[node] * cell.c_in for node in outputs}


def placed(network, cell, scale):
    """Capacitors to place for a total of scale times the ideal value on each node."""
    extra = parasitics(network, cell)
    capacitors = {node: scale * value - extra[node] for node, value in network.capacitors.items()}
    short = {node: value for node, value in capacitors.items() if value <= 0}
    if short:
        node = min(short)
        raise PrewarpError(f"node {node}: the cells' own {extra[node] * 1e15:.0f} fF exceed the "
                           f"{scale * network.capacitors[node] * 1e15:.0f} fF it needs")
    return capacitors


def solve(network, cell, fc, limits=None):
    """Capacitor set that puts the -3 dB corner at fc with the cell's loss, and what it leaves of the rows."""
    nodal.check(network, cell)
    if not (isinstance(fc, (int, float)) and math.isfinite(fc) and fc > 0):
        raise PrewarpError(f"fc = {fc!r} must be positive")
    limits = rows() if limits is None else limits
    before = nodal.corner(network, cell)

    # the corner falls as every node's total capacitance grows, so one root gives the scale
    def above(scale):
        try:
            return nodal.corner(network, cell, placed(network, cell, scale), guess=fc) / fc - 1
        except PrewarpError:
            return 1.0

    low, high = 0.2, 5.0
    placed(network, cell, high)  # says which node the cells' own capacitance fills
    if above(low) < 0 or above(high) > 0:
        raise PrewarpError("no capacitor scale between 0.2 and 5 puts the corner at fc")
    scale = brentq(above, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)
    capacitors = placed(network, cell, scale)
    after = nodal.corner(network, cell, capacitors, guess=fc)
    ripple, stopband = nodal.shape(network, cell, fc, capacitors)

    shortfall = {}
    if ripple > limits.ripple_max:
        shortfall["passband"] = ripple - limits.ripple_max
    if stopband < limits.stopband_min:
        shortfall["stopband"] = limits.stopband_min - stopband
    return Prewarp(fc=fc, scale=scale, capacitors=capacitors, corner_before=before, corner_after=after,
                   ripple=ripple, stopband=stopband, shortfall=shortfall)


def least_gain(network, gm, fc, limits=None, low=1.0, high=1e4):
    """Least gm*ro at which pre-warping still meets the pass-band and stop-band rows."""
    limits = rows() if limits is None else limits

    def meets(product):
        return solve(network, nodal.Cell(gm=gm, ro=product / gm), fc, limits).feasible

    if not meets(high):
        raise PrewarpError(f"the rows are missed even at gm*ro = {high:g}")
    if meets(low):
        return low
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if meets(middle):
            high = middle
        else:
            low = middle
    return high
