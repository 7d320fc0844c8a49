import dataclasses
import itertools
import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, minimize

from . import network as nodal
from .kit import ROOT, read_toml

LIMITS = ROOT / "signoff" / "lpf5.limits.toml"
SEARCH_STEPS = 40  # bisection steps of a search, about 1e-12 of its span
FILL_MAX = 2 / 3  # share of a node's capacitance its cells may take, so a third or more is MIM
RIPPLE_RESERVE = 0.05  # dB the prediction keeps inside the pass-band row
STOPBAND_RESERVE = 1.0  # dB the prediction keeps inside the stop-band row
SCALE_SPAN = (0.2, 5.0)  # factor on the ideal capacitors
TUNING_SPAN = (0.5, 2.0)  # factor on a corner's gm that its tuning may apply
RATIO_SPAN = math.log(1.5)  # bound on each pair's multiplier, both ways
GRID_POINTS = 5  # on each log ratio, odd so that the uniform set is one of them
ITERATIONS = 200  # Nelder-Mead iterations, also the cap on evaluations per free ratio
SHAPE_POINTS = 200  # pass-band points of the rows, as network.shape takes them
SEARCH_POINTS = 50  # pass-band points while the search runs, the rows are measured again at the end
HALF_POWER = 10 * math.log10(2)


class PrewarpError(ValueError):
    pass


class FillError(PrewarpError):
    pass


@dataclass(frozen=True)
class Rows:
    ripple_max: float  # dB up to fc/2
    stopband_min: float  # dB at 2 fc
    fc_tolerance: float  # relative, both ways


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


class Corner(NamedTuple):
    cell: nodal.Cell
    mim: float  # cap_cmim factor of the corner, against the reference's


@dataclass(frozen=True)
class Tuned:
    corner: str
    before: float  # Hz, ideal capacitors, untuned
    after: float  # Hz, placed capacitors, untuned
    tuning: float  # factor on gm that puts the corner at fc
    ripple: float  # dB up to fc/2, tuned
    stopband: float  # dB at 2 fc, tuned
    peak: float  # dB above DC anywhere up to fc, tuned


@dataclass(frozen=True)
class Margin:
    value: float  # dB inside the row, negative when missed
    corner: str


@dataclass(frozen=True)
class CornerWarp:
    fc: float
    reference: str
    scale: float  # factor on the ideal capacitors of the first pair of nodes
    multipliers: dict  # node: factor on its ideal capacitor beside the scale, equal on nodes k and N+1-k
    capacitors: dict  # F to place on each node, the reference's cells taken off
    cells: dict  # F of the reference's cells on each node
    rows: tuple  # Tuned, in the order the corners were given
    ripple_margin: Margin
    stopband_margin: Margin
    peak_margin: Margin  # against the pass-band row, up to fc
    shortfall: dict  # row: dB by which it is missed
    evaluations: int
    measured: dict = dataclasses.field(default_factory=dict)  # node: F beside the cells' estimate, within cells

    @property
    def fill(self):
        return {node: self.cells[node] / (self.cells[node] + value) for node, value in self.capacitors.items()}

    @property
    def score(self):
        """Least margin over the corners, in units of the reserve each row keeps."""
        return min(self.ripple_margin.value / RIPPLE_RESERVE, self.stopband_margin.value / STOPBAND_RESERVE,
                   self.peak_margin.value / RIPPLE_RESERVE)

    @property
    def feasible(self):
        return not self.shortfall


# ROWS

def rows(path=LIMITS):
    """The filter's pass-band, stop-band and fc rows, as the specification writes them."""
    table = read_toml(path, PrewarpError)
    found = {row["name"]: row for row in table.get("spec", [])}
    try:
        ripple_max = float(found["passband"]["max"])
        stopband_min = float(found["stopband"]["min"])
        low, high = float(found["fc"]["min"]), float(found["fc"]["max"])
    except KeyError as missing:
        raise PrewarpError(f"{path}: no {missing.args[0]} in the filter's rows") from None
    except (TypeError, ValueError):
        raise PrewarpError(f"{path}: a pass-band, stop-band or fc limit is not a number") from None
    if not (0 < low < high and math.isfinite(high)):
        raise PrewarpError(f"{path}: the fc row runs from {low:g} to {high:g}")

    # the row is written in MHz around the filter's own fc, so only its relative width is kept
    return Rows(ripple_max=ripple_max, stopband_min=stopband_min, fc_tolerance=(high - low) / (high + low))


def margins(row, limits):
    return limits.ripple_max - row.ripple, row.stopband - limits.stopband_min, limits.ripple_max - row.peak


def shape(network, cell, fc, capacitors, points=SHAPE_POINTS):
    """Ripple up to fc/2 and attenuation at 2 fc as network.shape gives them, and the rise above DC up to fc.

    The pass-band row ends at fc/2, so a capacitor set could hide a peak between fc/2 and fc. The search
    holds that peak to the same row."""
    band = np.linspace(0.0, fc / 2, points)
    upper = np.linspace(fc / 2, fc, points)[1:]
    levels = nodal.response(network, cell, np.concatenate((band, upper, [2 * fc])), capacitors).db()
    return (float(np.max(np.abs(levels[:points]))), float(-levels[-1]),
            max(0.0, float(np.max(levels[:-1]))))


def shortfall(ripple, stopband, limits):
    missed = {}
    if ripple > limits.ripple_max:
        missed["passband"] = ripple - limits.ripple_max
    if stopband < limits.stopband_min:
        missed["stopband"] = limits.stopband_min - stopband
    return missed


# NODE CAPACITANCE

def parasitics(network, cell, measured=None):
    """Capacitance of the cells on each node, with the measured part that their estimate leaves out."""
    measured = measured or {}
    outputs, inputs = nodal.loads(network)
    return {node: outputs[node] * cell.c_out + inputs[node] * cell.c_in + measured.get(node, 0.0) for node in outputs}


def loaded(capacitors, measured=None):
    """Placed capacitors with the measured capacitance beside them, as the nodal analysis takes them,
    since it adds only the cells' estimate."""
    measured = measured or {}
    return {node: value + measured.get(node, 0.0) for node, value in capacitors.items()}


def checked_measured(network, measured):
    if measured is None:
        return {}
    if not isinstance(measured, dict) or set(measured) != set(range(1, network.nodes + 1)):
        raise PrewarpError(f"the measured node capacitance must name nodes 1..{network.nodes}")
    for node, value in measured.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise PrewarpError(f"measured capacitance {value!r} on node {node} is not a number")
    return {node: float(value) for node, value in measured.items()}


def overfilled(node, cells, total):
    return (f"node {node}: the cells' own {cells * 1e15:.0f} fF fill {100 * cells / total:.1f} % of the node's "
            f"{total * 1e15:.0f} fF, above the {100 * FILL_MAX:.1f} % limit")


def totals(network, scale, multipliers=None):
    multipliers = multipliers or {}
    return {node: scale * multipliers.get(node, 1.0) * value for node, value in network.capacitors.items()}


def placed(network, cell, scale, multipliers=None, measured=None):
    """Capacitors to place for a total of scale times the ideal value on each node, times its multiplier."""
    extra = parasitics(network, cell, measured)
    total = totals(network, scale, multipliers)
    for node in sorted(total):
        if not extra[node] <= FILL_MAX * total[node]:
            raise FillError(overfilled(node, extra[node], total[node]))
    return {node: total[node] - extra[node] for node in total}


def least_scale(network, cell, multipliers=None, measured=None):
    """Smallest scale at which no node's cells fill more than FILL_MAX of it."""
    extra = parasitics(network, cell, measured)
    unit = totals(network, 1.0, multipliers)
    return max(extra[node] / (FILL_MAX * unit[node]) for node in unit)


# TUNING

def level(network, cell, fc, capacitors):
    """dB at fc above the half-power level, so zero when the -3 dB corner sits on fc."""
    found = nodal.response(network, cell, [0.0, fc], capacitors)
    return float(found.db()[1]) + HALF_POWER


def fitted_scale(network, cell, fc, limits, multipliers=None, name="the cell", measured=None):
    """Scale that puts the untuned corner at fc, or the least one the node fill allows if that is within
    the fc row's tolerance."""
    extra = parasitics(network, cell, measured)

    # the response sees the totals, so the scale can be found before the fill is judged
    def above(scale):
        total = totals(network, scale, multipliers)
        return level(network, cell, fc, loaded({node: total[node] - extra[node] for node in total}, measured))

    low, high = SCALE_SPAN
    if above(low) < 0 or above(high) > 0:
        raise PrewarpError(f"{name}: no capacitor scale between {low:g} and {high:g} puts the corner at fc")
    scale = brentq(above, low, high, xtol=1e-13, rtol=1e-13, maxiter=200)
    least = least_scale(network, cell, multipliers, measured) * (1 + 1e-12)
    if scale >= least:
        return scale

    # the corner falls as the scale grows, so the least allowed scale gives the highest corner
    reached = nodal.corner(network, cell, loaded(placed(network, cell, least, multipliers, measured), measured),
                           guess=fc)
    if reached >= fc * (1 - limits.fc_tolerance):
        return least
    total = totals(network, scale, multipliers)
    node = max(total, key=lambda key: (extra[key] / total[key], -key))
    raise FillError(f"{name}: {overfilled(node, extra[node], total[node])}, so the corner stays at "
                    f"{reached / 1e6:.4f} MHz, outside {fc / 1e6:g} MHz +-{100 * limits.fc_tolerance:g} %")


def checked_corner(network, cell, fc, capacitors, limits, name):
    found = nodal.corner(network, cell, capacitors, guess=fc)
    if abs(found / fc - 1) > limits.fc_tolerance * (1 + 1e-9):
        raise PrewarpError(f"{name}: pre-warping leaves the corner at {found / 1e6:.4f} MHz, outside "
                           f"{fc / 1e6:g} MHz +-{100 * limits.fc_tolerance:g} %")
    return found


def tune(network, cell, fc, capacitors, name):
    """Factor on gm that puts the corner at fc, found as the filter's tuning finds VB."""
    def above(factor):
        return level(network, dataclasses.replace(cell, gm=cell.gm * factor), fc, capacitors)

    low, high = TUNING_SPAN
    if above(low) > 0 or above(high) < 0:
        raise PrewarpError(f"{name}: no gm between {low:g} and {high:g} times the cell's tunes the corner to fc")
    return brentq(above, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)


# ONE CORNER

def checked_fc(fc):
    if isinstance(fc, bool) or not isinstance(fc, numbers.Real) or not math.isfinite(fc) or fc <= 0:
        raise PrewarpError(f"fc = {fc!r} must be positive")


def solve(network, cell, fc, limits=None):
    """Capacitor set that puts the -3 dB corner at fc with the cell's loss, and what it leaves of the rows."""
    nodal.check(network, cell)
    checked_fc(fc)
    limits = rows() if limits is None else limits
    before = nodal.corner(network, cell)
    scale = fitted_scale(network, cell, fc, limits)
    capacitors = placed(network, cell, scale)
    after = checked_corner(network, cell, fc, capacitors, limits, "the cell")
    ripple, stopband = nodal.shape(network, cell, fc, capacitors)
    return Prewarp(fc=fc, scale=scale, capacitors=capacitors, corner_before=before, corner_after=after,
                   ripple=ripple, stopband=stopband, shortfall=shortfall(ripple, stopband, limits))


def least_product(passes, low, high):
    """Least gm*ro between low and high for which passes holds, on a log scale; passes must hold at high."""
    if passes(low):
        return low
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def least_gain(network, gm, fc, limits=None, low=1.0, high=1e4):
    """Least gm*ro at which pre-warping still meets the pass-band and stop-band rows."""
    limits = rows() if limits is None else limits

    def meets(product):
        return solve(network, nodal.Cell(gm=gm, ro=product / gm), fc, limits).feasible

    if not meets(high):
        raise PrewarpError(f"the rows are missed even at gm*ro = {high:g}")
    return least_product(meets, low, high)


def least_reach(network, gm, fc, limits=None, low=1e-3, high=1e6):
    """Least gm*ro at which pre-warping can still put the corner at fc, whatever the rows."""
    def reaches(product):
        try:
            solve(network, nodal.Cell(gm=gm, ro=product / gm), fc, limits)
        except (PrewarpError, nodal.NetworkError):
            return False
        return True

    if not reaches(high):
        raise PrewarpError(f"pre-warping cannot reach fc even at gm*ro = {high:g}")
    return least_product(reaches, low, high)


# EVERY CORNER

def checked_corners(network, corners, reference):
    if not isinstance(corners, dict) or not corners:
        raise PrewarpError("no corners to pre-warp over")
    if reference not in corners:
        raise PrewarpError(f"no reference corner {reference!r} among {', '.join(map(str, corners))}")
    found = {}
    for name, item in corners.items():
        try:
            cell, mim = item
        except (TypeError, ValueError):
            raise PrewarpError(f"{name}: give a cell and its MIM factor, not {item!r}") from None
        if not isinstance(cell, nodal.Cell):
            raise PrewarpError(f"{name}: {cell!r} is not a network cell")
        if isinstance(mim, bool) or not isinstance(mim, numbers.Real) or not math.isfinite(mim) or mim <= 0:
            raise PrewarpError(f"{name}: MIM factor {mim!r} must be positive and finite")
        try:
            nodal.check(network, cell)
        except nodal.NetworkError as error:
            raise PrewarpError(f"{name}: {error}") from None
        found[name] = Corner(cell=cell, mim=float(mim))
    return found


def pairs(nodes):
    """Nodes k and N+1-k, which share one multiplier to keep the ladder symmetric."""
    return [sorted({node, nodes + 1 - node}) for node in range(1, (nodes + 1) // 2 + 1)]


def spread(network, ratios):
    """Multiplier on each node from the log ratios of every pair but the first, which stays at 1."""
    groups = pairs(network.nodes)
    factors = np.exp(np.concatenate(([0.0], ratios)))
    return {node: float(factor) for group, factor in zip(groups, factors) for node in group}


def evaluate(network, corners, fc, reference, limits, multipliers, points=SHAPE_POINTS, measured=None):
    base = corners[reference]
    scale = fitted_scale(network, base.cell, fc, limits, multipliers, name=reference, measured=measured)
    capacitors = placed(network, base.cell, scale, multipliers, measured)
    tuned = {}
    for name, item in corners.items():
        # the MIM follows the corner's cap_cmim factor, the measured part stays as it was read at the reference
        ratio = item.mim / base.mim
        at_corner = loaded({node: value * ratio for node, value in capacitors.items()}, measured)
        factor = tune(network, item.cell, fc, at_corner, name)
        tuned[name] = (factor, *shape(network, dataclasses.replace(item.cell, gm=item.cell.gm * factor), fc,
                                      at_corner, points=points))
    return scale, capacitors, tuned


def least(found, limits):
    """Least margin over the corners in units of each row's reserve."""
    return min(min((limits.ripple_max - ripple) / RIPPLE_RESERVE, (stopband - limits.stopband_min) / STOPBAND_RESERVE,
                   (limits.ripple_max - peak) / RIPPLE_RESERVE)
               for _, ripple, stopband, peak in found.values())


def search(cost, count):
    """Log ratios of least cost, or None if every trial failed: the best point of a coarse grid, then
    Nelder-Mead from there."""
    grid = np.linspace(-RATIO_SPAN, RATIO_SPAN, GRID_POINTS)
    costs = {point: cost(np.array(point)) for point in itertools.product(grid, repeat=count)}
    best = min(costs, key=lambda point: (costs[point], sum(map(abs, point))))
    if not math.isfinite(costs[best]):
        return None, len(costs)

    step = (grid[1] - grid[0]) / 2
    simplex = np.vstack([best, np.array(best) + step * np.eye(count)])
    result = minimize(cost, np.array(best), method="Nelder-Mead", bounds=[(-RATIO_SPAN, RATIO_SPAN)] * count,
                      options=dict(initial_simplex=simplex, maxiter=ITERATIONS * count, maxfev=ITERATIONS * count,
                                   xatol=1e-3, fatol=1e-3))
    evaluations = len(costs) + result.nfev
    return (result.x if result.fun < costs[best] else np.array(best)), evaluations


def solve_corners(network, corners, fc, reference="tt", limits=None, measured=None):
    """Capacitor set that keeps the least row margin over the corners greatest, each corner tuned to fc.

    corners maps a name to its cell and its MIM factor. The scale puts the reference's untuned corner at
    fc, and one multiplier per pair of symmetric nodes shapes the set. measured maps every node to the
    capacitance that the cells' estimate leaves out, which the placed capacitors give up and every
    corner keeps."""
    checked_fc(fc)
    corners = checked_corners(network, corners, reference)
    measured = checked_measured(network, measured)
    limits = rows() if limits is None else limits
    count = len(pairs(network.nodes)) - 1

    # the uniform set of single-corner pre-warping is the start, and its failures are reported as they are
    start = np.zeros(count)
    scale, capacitors, found = evaluate(network, corners, fc, reference, limits, spread(network, start),
                                        measured=measured)
    ratios, evaluations = start, 1
    if count:
        def cost(trial):
            try:
                _, _, shapes = evaluate(network, corners, fc, reference, limits, spread(network, trial),
                                        points=SEARCH_POINTS, measured=measured)
            except PrewarpError:
                return math.inf
            return -least(shapes, limits)

        best, used = search(cost, count)
        evaluations += used
        if best is not None:
            outcome = evaluate(network, corners, fc, reference, limits, spread(network, best), measured=measured)
            evaluations += 1
            if least(outcome[2], limits) > least(found, limits):
                ratios = best
                scale, capacitors, found = outcome

    multipliers = spread(network, ratios)
    base = corners[reference]
    checked_corner(network, base.cell, fc, loaded(capacitors, measured), limits, reference)
    table = []
    for name, item in corners.items():
        ratio = item.mim / base.mim
        factor, ripple, stopband, peak = found[name]
        ideal = loaded({node: value * ratio for node, value in network.capacitors.items()}, measured)
        at_corner = loaded({node: value * ratio for node, value in capacitors.items()}, measured)
        table.append(Tuned(corner=name, before=nodal.corner(network, item.cell, ideal, guess=fc),
                           after=nodal.corner(network, item.cell, at_corner, guess=fc),
                           tuning=factor, ripple=ripple, stopband=stopband, peak=peak))

    ripple_row = min(table, key=lambda row: (margins(row, limits)[0], row.corner))
    stopband_row = min(table, key=lambda row: (margins(row, limits)[1], row.corner))
    peak_row = min(table, key=lambda row: (margins(row, limits)[2], row.corner))
    return CornerWarp(fc=fc, reference=reference, scale=scale, multipliers=multipliers, capacitors=capacitors,
                      cells=parasitics(network, base.cell, measured), rows=tuple(table),
                      ripple_margin=Margin(margins(ripple_row, limits)[0], ripple_row.corner),
                      stopband_margin=Margin(margins(stopband_row, limits)[1], stopband_row.corner),
                      peak_margin=Margin(margins(peak_row, limits)[2], peak_row.corner),
                      shortfall=shortfall(ripple_row.ripple, stopband_row.stopband, limits), evaluations=evaluations,
                      measured=measured)


def tuned_rows(network, corners, fc, capacitors, reference="tt", measured=None):
    """What a capacitor set already placed gives at every corner, each corner tuned to fc.

    capacitors are the placed values at the reference; each corner scales them by its MIM factor over
    the reference's, and measured, read at the reference, stays beside them at every corner."""
    checked_fc(fc)
    corners = checked_corners(network, corners, reference)
    measured = checked_measured(network, measured)
    if not isinstance(capacitors, dict) or set(capacitors) != set(range(1, network.nodes + 1)):
        raise PrewarpError(f"the placed capacitors must name nodes 1..{network.nodes}")
    for node, value in capacitors.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise PrewarpError(f"placed capacitor {value!r} on node {node} must be positive and finite")
    base = corners[reference]
    table = []
    for name, item in corners.items():
        ratio = item.mim / base.mim
        ideal = loaded({node: value * ratio for node, value in network.capacitors.items()}, measured)
        at_corner = loaded({node: value * ratio for node, value in capacitors.items()}, measured)
        factor = tune(network, item.cell, fc, at_corner, name)
        ripple, stopband, peak = shape(network, dataclasses.replace(item.cell, gm=item.cell.gm * factor), fc,
                                       at_corner)
        table.append(Tuned(corner=name, before=nodal.corner(network, item.cell, ideal, guess=fc),
                           after=nodal.corner(network, item.cell, at_corner, guess=fc),
                           tuning=factor, ripple=ripple, stopband=stopband, peak=peak))
    return tuple(table)
