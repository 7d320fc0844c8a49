import math

from . import gyrator, prototype, scaling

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
    scaled, gm_c, sz, sf = network(spec)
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
        cells = " ".join(cell_label(cell) for cell in gm_c.cells_on(node))
        lines.append(f"{element.name:<8} {float(element.g):>10.6f} {engineering(item.value, item.unit):>12} "
                     f"{node:>5} {gm_c.capacitors[node] * 1e12:>8.4f}  {cells}")
    total = sum(gm_c.capacitors.values())
    lines.append(f"{'':<8} {'':>10} {'':>12} {'':>5} {total * 1e12:>8.4f}  in all, {len(gm_c.cells)} cells")
    return "\n".join(lines)
