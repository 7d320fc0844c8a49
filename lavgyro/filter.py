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
    peak: float  # dB above DC up to fc


def corner_rows(spec, predictions, measured=None):
    """Capacitor set with the greatest least margin over the fitted corners, scaled at tt, and what it
    gives at every corner. measured is the node capacitance that the cells' estimate leaves out, if any."""
    _, ladder, _, _ = network(spec)
    if "tt" not in predictions:
        raise prewarp.PrewarpError("no prediction at tt to pre-warp with")

    # gm is tuned to the unit capacitor, so its ratio to tt is the corner's cap_cmim factor
    corners = {name: prewarp.Corner(cell=network_cell(prediction, spec.fc), mim=prediction.gm / predictions["tt"].gm)
               for name, prediction in predictions.items()}
    beside = {"measured": measured} if measured else {}
    warp = prewarp.solve_corners(ladder, corners, spec.fc, reference="tt", **beside)
    found = [CornerRow(corner=row.corner, gain=predictions[row.corner].gm * predictions[row.corner].ro,
                       phase=predictions[row.corner].phase, before=row.before, after=row.after,
                       ripple=row.ripple, stopband=row.stopband, peak=row.peak)
             for row in warp.rows]
    return warp, found


def row_verdict(row, limits):
    """'met', or the pass-band and stop-band rows that a tuned corner misses."""
    misses = []
    if row.ripple > limits.ripple_max:
        misses.append("passband")
    if row.stopband < limits.stopband_min:
        misses.append("stopband")
    return "missed: " + ", ".join(misses) if misses else "met"


def corner_table(spec, warp, found):
    limits = prewarp.rows()
    _, ladder, _, _ = network(spec)
    lines = [
        f"pre-warped at {warp.reference} for the greatest least margin over {len(found)} corners, placing "
        + ", ".join(f"C{node} {value * 1e15:.1f} fF" for node, value in warp.capacitors.items()),
        "",
        f"{'node':<6} {'ideal fF':>8} {'factor':>7} {'total fF':>8} {'cells fF':>8} {'placed fF':>9} {'fill %':>6}",
    ]
    for node, value in warp.capacitors.items():
        factor = warp.scale * warp.multipliers[node]
        lines.append(f"C{node:<5} {ladder.capacitors[node] * 1e15:8.1f} {factor:7.4f} "
                     f"{(value + warp.cells[node]) * 1e15:8.1f} {warp.cells[node] * 1e15:8.1f} {value * 1e15:9.1f} "
                     f"{100 * warp.fill[node]:6.1f}")
    if warp.measured:
        lines.append("cells fF hold the model's estimate and the measured difference of "
                     + ", ".join(f"{value * 1e15:+.1f}" for value in warp.measured.values()) + " fF")
    lines += [
        "",
        f"{'corner':<10} {'gm*Ro':>6} {'phase mrad':>10} {'fc before':>10} {'fc after':>9} "
        f"{'ripple dB':>9} {'at 2fc dB':>9} {'peak dB':>7}  rows",
    ]
    for row in found:
        lines.append(f"{row.corner:<10} {row.gain:6.1f} {row.phase * 1e3:10.1f} {row.before / 1e6:10.4f} "
                     f"{row.after / 1e6:9.4f} {row.ripple:9.3f} {row.stopband:9.2f} {row.peak:7.3f}  "
                     f"{row_verdict(row, limits)}")
    lines += [
        "",
        f"least margins: ripple {warp.ripple_margin.value:.3f} dB at {warp.ripple_margin.corner}, stop-band "
        f"{warp.stopband_margin.value:.2f} dB at {warp.stopband_margin.corner}, peak {warp.peak_margin.value:.3f} dB "
        f"at {warp.peak_margin.corner} (reserves "
        f"{prewarp.RIPPLE_RESERVE:g} dB and {prewarp.STOPBAND_RESERVE:g} dB, "
        f"{'kept' if warp.score >= 1 else 'not kept'})",
        "fc in MHz at the tuned gm of the unit capacitor. Ripple to fc/2, attenuation at 2 fc and the peak above "
        "DC up to fc are taken after the corner is tuned to fc, and the peak is held to the pass-band row.",
    ]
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
    try:
        warp = prewarp.solve(ladder, cell, spec.fc)
    except (prewarp.PrewarpError, gm_c.NetworkError):
        least = prewarp.least_reach(ladder, spec.gm, spec.fc)
        if spec.gm * spec.ro >= least:
            raise
        low, high = prewarp.SCALE_SPAN
        raise prewarp.PrewarpError(
            f"gm {engineering(spec.gm, 'A/V')} and Ro {engineering(spec.ro, 'ohm')} give gm*Ro = {spec.gm * spec.ro:.3g}, "
            f"below the {least:.3g} at which pre-warping with a capacitor scale of {low:g} to {high:g} still restores "
            f"fc in this order-{spec.order} ladder") from None
    lines = [
        f"with Ro = {engineering(spec.ro, 'ohm')} on every output: corner {warp.corner_before / 1e3:.1f} kHz before "
        f"pre-warping, factor {1 / warp.scale:.4f} to restore {engineering(spec.fc, 'Hz')}, then ripple "
        f"{warp.ripple:.3f} dB and {warp.stopband:.2f} dB at 2 fc",
    ]
    if spec.paper:
        lines.append(f"for comparison only, the paper: corner {spec.paper.get('corner_khz', math.nan):g} kHz, "
                     f"factor {spec.paper.get('factor', math.nan):g}")
    return "\n".join(lines)
