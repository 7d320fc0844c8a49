import dataclasses
import math
from dataclasses import dataclass

from . import gyrator, prewarp, prototype, scaling
from . import network as gm_c

PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"))
ORDINALS = {1: "first", 2: "second", 3: "third", 4: "fourth", 5: "fifth", 6: "sixth", 7: "seventh", 8: "eighth",
            9: "ninth"}


def engineering(value, unit):
    """Value with an SI prefix, four significant digits."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    scale, prefix = PREFIXES[0]
    for candidate, name in PREFIXES:
        if abs(value) >= candidate:
            scale, prefix = candidate, name
    return f"{value / scale:.4g} {prefix}{unit}"


def network(spec):
    """Prototype, scaling and gyrator substitution of a filter specification."""
    elements = prototype.ladder(spec.order)
    sz = scaling.impedance_factor(spec.gm)
    sf = scaling.frequency_factor(spec.fc)
    scaled = scaling.scale(elements, sz, sf)
    return scaled, gyrator.substitute(scaled, spec.gm), sz, sf


def cell_label(cell):
    sign = "+" if cell.sign > 0 else "-"
    return f"{cell.name}({cell.source},{sign})" if cell.source != "in" else f"in({sign})"


def element_table(spec):
    scaled, ladder, sz, sf = network(spec)
    order = f"{ORDINALS[spec.order]}-order" if spec.order in ORDINALS else f"order-{spec.order}"
    lines = [
        f"{spec.name}: {order} Butterworth low-pass, fc {engineering(spec.fc, 'Hz')}, "
        f"gm {engineering(spec.gm, 'A/V')} (Sz {engineering(sz, 'ohm')}, Sf {sf:.6g} rad/s)",
        "",
        f"{'element':<8} {'prototype':>10} {'scaled':>12} {'node':>5} {'C (pF)':>8}  cells on the node",
    ]
    for item in scaled:
        element = item.element
        node = element.position
        cells = " ".join(cell_label(cell) for cell in ladder.cells_on(node))
        lines.append(f"{element.name:<8} {float(element.g):>10.6f} {engineering(item.value, item.unit):>12} "
                     f"{node:>5} {ladder.capacitors[node] * 1e12:>8.4f}  {cells}")
    total = sum(ladder.capacitors.values())
    lines.append(f"{'':<8} {'':>10} {'':>12} {'':>5} {total * 1e12:>8.4f}  in all, {len(ladder.cells)} cells")
    return "\n".join(lines)


# REAL CELLS

def network_cell(prediction, fc):
    """A differential cell in the network's terms: resistance across the pair doubles, and the
    capacitance and conductance of each net count half."""
    omega = 2 * math.pi * fc
    return gm_c.Cell(
        gm=prediction.gm, ro=2 * prediction.ro, g_in=prediction.g_in / 2,
        c_out=(prediction.c_out + prediction.wiring_out) / 2, c_in=(prediction.c_in + prediction.wiring_in) / 2,
        zero=omega / math.tan(prediction.lead) if prediction.lead > 0 else math.inf,
        pole=omega / math.tan(prediction.lag) if prediction.lag > 0 else math.inf,
    )


@dataclass(frozen=True)
class CornerRow:
    corner: str
    gain: float  # gm*ro of one output
    phase: float  # rad at fc
    before: float  # Hz, ideal capacitors
    after: float  # Hz, pre-warped capacitors
    ripple: float  # dB after tuning the corner to fc
    stopband: float


def tuned_shape(network, cell, fc, capacitors):
    """Ripple and stop-band after gm is tuned to put the corner at fc, as the filter's tuning does."""
    low, high = 0.5, 2.0
    for _ in range(prewarp.SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if gm_c.corner(network, dataclasses.replace(cell, gm=cell.gm * middle), capacitors, guess=fc) < fc:
            low = middle
        else:
            high = middle
    return gm_c.shape(network, dataclasses.replace(cell, gm=cell.gm * math.sqrt(low * high)), fc, capacitors)


def corner_rows(spec, predictions):
    """Pre-warping at tt from the fitted cell, and what it gives at every corner."""
    _, ladder, _, _ = network(spec)
    if "tt" not in predictions:
        raise gm_c.NetworkError("no prediction at tt to pre-warp with")
    warp = prewarp.solve(ladder, network_cell(predictions["tt"], spec.fc), spec.fc)
    found = []
    for name, prediction in predictions.items():
        cell = network_cell(prediction, spec.fc)
        scale = prediction.gm / predictions["tt"].gm  # the unit capacitor's corner, which gm is tuned to
        ideal = {node: value * scale for node, value in ladder.capacitors.items()}
        warped = {node: value * scale for node, value in warp.capacitors.items()}
        ripple, stopband = tuned_shape(ladder, cell, spec.fc, warped)
        found.append(CornerRow(corner=name, gain=prediction.gm * prediction.ro, phase=prediction.phase,
                               before=gm_c.corner(ladder, cell, ideal, guess=spec.fc),
                               after=gm_c.corner(ladder, cell, warped, guess=spec.fc),
                               ripple=ripple, stopband=stopband))
    return warp, found


def corner_table(spec, warp, found):
    limits = prewarp.rows()
    lines = [
        f"pre-warped at tt: capacitors x {warp.scale:.4f} less the cells' own, "
        + ", ".join(f"C{node} {value * 1e15:.1f} fF" for node, value in warp.capacitors.items()),
        "",
        f"{'corner':<10} {'gm*Ro':>6} {'phase mrad':>10} {'fc before':>10} {'fc after':>9} "
        f"{'ripple dB':>9} {'at 2fc dB':>9}  rows",
    ]
    for row in found:
        misses = []
        if row.ripple > limits.ripple_max:
            misses.append("passband")
        if row.stopband < limits.stopband_min:
            misses.append("stopband")
        lines.append(f"{row.corner:<10} {row.gain:6.1f} {row.phase * 1e3:10.1f} {row.before / 1e6:10.4f} "
                     f"{row.after / 1e6:9.4f} {row.ripple:9.3f} {row.stopband:9.2f}  "
                     f"{'missed: ' + ', '.join(misses) if misses else 'met'}")
    lines.append("")
    lines.append("fc in MHz at the tuned gm of the unit capacitor; ripple to fc/2 and attenuation at 2 fc after "
                 "the corner is tuned to fc")
    return "\n".join(lines)


def capacitors_file(spec, warp):
    lines = [f"* generated by lavgyro design (lavgyro.prewarp) for {spec.name}; edit the specification, not this file"]
    lines.append(".param " + " ".join(f"c{node}={value:.5g}" for node, value in warp.capacitors.items()))
    return "\n".join(lines) + "\n"


# IDEAL CELL

def ideal_cell_lines(spec):
    """Corner shift and pre-warp factor with an ideal cell of the given output resistance."""
    _, ladder, _, _ = network(spec)
    cell = gm_c.Cell(gm=spec.gm, ro=spec.ro)
    warp = prewarp.solve(ladder, cell, spec.fc)
    lines = [
        f"with Ro = {engineering(spec.ro, 'ohm')} on every output: corner {warp.corner_before / 1e3:.1f} kHz before "
        f"pre-warping, factor {1 / warp.scale:.4f} to restore {engineering(spec.fc, 'Hz')}, then ripple "
        f"{warp.ripple:.3f} dB and {warp.stopband:.2f} dB at 2 fc",
    ]
    if spec.paper:
        lines.append(f"for comparison only, the paper: corner {spec.paper.get('corner_khz', math.nan):g} kHz, "
                     f"factor {spec.paper.get('factor', math.nan):g}")
    return "\n".join(lines)
