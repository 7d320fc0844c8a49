import dataclasses
import math
import numbers
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .filter import engineering

PAPER_FC = 2.3e6  # Hz, the group-delay paper's example
PAPER_Q = 0.68
CAPACITANCE = 1e-12  # F, C1 and C2 of a designed section
STEP = 1e-6  # relative step of the central differences
ELEMENTS = ("g0", "g1", "g2", "g3", "g4", "c1", "c2")
SPAN = 10  # the plot runs from fc/SPAN to fc*SPAN


class DelayError(ValueError):
    pass


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DelayError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise DelayError(f"{name} must be finite, not {value!r}")
    return value


def reading(text, name):
    """A number typed on the command line."""
    try:
        return float(text)
    except ValueError:
        raise DelayError(f"{name} must be a plain number such as 2.3e6, not {text!r}") from None


# SECTION

@dataclass(frozen=True)
class Section:
    """The second-order low-pass of the group-delay paper's Fig. 1. G0 drives C1, G3 couples C1 to C2
    and G4 closes the loop back, and G1 and G2 are the losses of the two integrators."""
    g0: float  # S
    g1: float
    g2: float
    g3: float
    g4: float
    c1: float  # F
    c2: float

    def __post_init__(self):
        for name in ELEMENTS:
            value = _real(name.upper(), getattr(self, name))
            if value < 0:
                raise DelayError(f"{name.upper()} must not be negative, not {value:g}")
            object.__setattr__(self, name, value)
        if self.c1 == 0 or self.c2 == 0:
            raise DelayError("C1 and C2 must be above zero")
        if self.g0 == 0 or self.g3 == 0:
            raise DelayError("G0 and G3 carry the signal, so neither can be zero")
        a, b = coefficients(self)
        if not (0 < a < math.inf and 0 < b < math.inf):
            raise DelayError(f"the section has a = {a:g} and b = {b:g}, and both must be finite and above zero "
                             "(G1 or G2 must be above zero)")


def coefficients(section):
    """a and b of H/(s^2 + a s + b)."""
    a = section.g1 / section.c1 + section.g2 / section.c2
    b = (section.g1 * section.g2 + section.g3 * section.g4) / (section.c1 * section.c2)
    return a, b


def shares(section):
    """S_x^a and S_x^b of every element."""
    first, second = section.g1 / section.c1, section.g2 / section.c2
    a = first + second
    lossy, loop = section.g1 * section.g2, section.g3 * section.g4
    total = lossy + loop
    of_a = dict(g0=0.0, g1=first / a, g2=second / a, g3=0.0, g4=0.0, c1=-first / a, c2=-second / a)
    of_b = dict(g0=0.0, g1=lossy / total, g2=lossy / total, g3=loop / total, g4=loop / total, c1=-1.0, c2=-1.0)
    return of_a, of_b


# DELAY AND ITS SENSITIVITIES

def delay(a, b, omega):
    """Group delay of H/(s^2 + a s + b), in seconds when a, b and omega are in rad/s."""
    return a * (b + omega**2) / (a**2 * omega**2 + (b - omega**2) ** 2)


def coefficient_sensitivities(a, b, omega):
    """S_a and S_b of the delay in closed form."""
    denominator = a**2 * omega**2 + (b - omega**2) ** 2
    s_a = 1 - 2 * a**2 * omega**2 / denominator
    s_b = b / (b + omega**2) - 2 * b * (b - omega**2) / denominator
    return s_a, s_b


def perturbed(function, value, step=STEP):
    """x/f df/dx by a central difference of relative step."""
    if value == 0:
        return 0.0 * function(value)
    return (function(value * (1 + step)) - function(value * (1 - step))) / (2 * step * function(value))


def perturbed_coefficient_sensitivities(a, b, omega):
    return (perturbed(lambda x: delay(x, b, omega), a),
            perturbed(lambda x: delay(a, x, omega), b))


def element_sensitivities(section, omega):
    """S_x of the delay for every element, through a and b."""
    s_a, s_b = coefficient_sensitivities(*coefficients(section), omega)
    of_a, of_b = shares(section)
    return {name: s_a * of_a[name] + s_b * of_b[name] for name in ELEMENTS}


def perturbed_element_sensitivities(section, omega):
    """S_x of the delay for every element, each element moved on its own."""
    def moved(name):
        return lambda value: delay(*coefficients(dataclasses.replace(section, **{name: value})), omega)
    return {name: perturbed(moved(name), getattr(section, name)) for name in ELEMENTS}


def summed(sensitivities):
    return sum(abs(value) for value in sensitivities.values())


def equation_31(section):
    """The group-delay paper's closed form of the summed magnitudes with G1/C1 = G2/C2, as printed."""
    return 2 - section.g3 * section.g4 / (section.g1 * section.g2 + section.g3 * section.g4)


def larger(first, second, omega):
    """Whichever section has the larger perturbed sum at omega, with that sum."""
    sums = [summed(perturbed_element_sensitivities(section, omega)) for section in (first, second)]
    return (first, sums[0]) if sums[0] >= sums[1] else (second, sums[1])


# DESIGN

@dataclass(frozen=True)
class Design:
    fc: float  # Hz, where omega^2 = b
    q: float
    equal: Section  # G1/C1 = G2/C2
    conventional: Section  # G2 = 0

    @property
    def omega(self):
        return 2 * math.pi * self.fc


def design(fc=PAPER_FC, q=PAPER_Q, capacitance=CAPACITANCE):
    """Elements of a section with G1/C1 = G2/C2 and of the conventional G2 = 0 section, both with
    C1 = C2 = capacitance and unity gain at DC."""
    fc, q, capacitance = _real("fc", fc), _real("Q", q), _real("capacitance", capacitance)
    if fc <= 0:
        raise DelayError(f"fc must be above 0 Hz, not {fc:g}")
    if capacitance <= 0:
        raise DelayError(f"capacitance must be above zero, not {capacitance:g}")

    # Two equal lossy integrators alone already give a^2/4 = b at Q = 1/2, so below that G3 G4 would
    # have to be zero or negative.
    if q <= 0.5:
        raise DelayError(f"Q must be above 1/2 for G1/C1 = G2/C2 with positive elements, not {q:g}")

    omega = 2 * math.pi * fc
    lossy = omega / (2 * q) * capacitance
    loop = omega * capacitance * math.sqrt(1 - 1 / (4 * q**2))
    equal = Section(g0=lossy * (lossy / loop) + loop, g1=lossy, g2=lossy, g3=loop, g4=loop,
                    c1=capacitance, c2=capacitance)
    unit = omega * capacitance
    conventional = Section(g0=unit, g1=unit / q, g2=0.0, g3=unit, g4=unit, c1=capacitance, c2=capacitance)
    return Design(fc=fc, q=q, equal=equal, conventional=conventional)


# TABLE

def table(chosen):
    omega = chosen.omega
    a, b = coefficients(chosen.equal)
    s_a, s_b = coefficient_sensitivities(a, b, omega)
    moved_a, moved_b = perturbed_coefficient_sensitivities(a, b, omega)
    sections = [("G1/C1 = G2/C2", chosen.equal), ("G2 = 0", chosen.conventional)]
    closed = [element_sensitivities(section, omega) for _, section in sections]
    moved = [perturbed_element_sensitivities(section, omega) for _, section in sections]

    lines = [
        f"group delay of the second-order low-pass, fc {engineering(chosen.fc, 'Hz')}, Q {chosen.q:g}, "
        f"at omega^2 = b",
        f"a {a:.6g} rad/s, b {b:.6g} (rad/s)^2, delay {delay(a, b, omega) * 1e9:.4f} ns "
        f"({delay(a, b, 0.0) * 1e9:.4f} ns at DC)",
        "",
        f"{'':<12} {'closed':>9} {'perturbed':>10}",
        f"{'S_a':<12} {s_a:9.6f} {moved_a:10.6f}",
        f"{'S_b':<12} {s_b:9.6f} {moved_b:10.6f}",
        "",
        (f"{'':<8}" + "".join(f" {title:^32}" for title, _ in sections)).rstrip(),
        f"{'element':<8}" + f" {'value':>11} {'closed':>9} {'perturbed':>10}" * len(sections),
    ]
    for name in ELEMENTS:
        unit = "F" if name.startswith("c") else "S"
        cells = [f" {engineering(getattr(section, name), unit):>11} {closed[index][name]:9.4f} "
                 f"{moved[index][name]:10.4f}" for index, (_, section) in enumerate(sections)]
        lines.append(f"{name.upper():<8}" + "".join(cells))
    lines.append(f"{'sum |S|':<8}" + "".join(f" {'':>11} {summed(closed[index]):9.4f} {summed(moved[index]):10.4f}"
                                           for index in range(len(sections))))

    worse, most = larger(chosen.conventional, chosen.equal, omega)
    (title, _), (other, _) = sections if worse is chosen.equal else sections[::-1]
    lines += [
        "",
        f"equation 31 of the group-delay paper, 2 - G3G4/(G1G2 + G3G4): {equation_31(chosen.equal):.4f} "
        f"beside the perturbed {summed(moved[0]):.4f}",
        f"{title} has the larger sum, {most:.4f} against {min(summed(moved[0]), summed(moved[1])):.4f} "
        f"for {other}",
    ]
    return "\n".join(lines)


# PLOT

def plot(chosen, out, points=400):
    """Delay, S_a and S_b, element sensitivities and summed magnitudes against frequency."""
    # CI runs with an empty HOME, so matplotlib keeps its cache in the temp folder unless told otherwise.
    os.environ.setdefault("MPLCONFIGDIR", str(Path(tempfile.gettempdir()) / "lavgyro-matplotlib"))
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    frequency = np.geomspace(chosen.fc / SPAN, chosen.fc * SPAN, points)
    omega = 2 * np.pi * frequency
    a, b = coefficients(chosen.equal)
    sections = [("G1/C1 = G2/C2", "-", chosen.equal), ("G2 = 0", "--", chosen.conventional)]

    figure = Figure(figsize=(12, 9), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(2, 2, sharex=True)

    panel = axes[0][0]
    panel.plot(frequency, delay(a, b, omega) * 1e9, color="black")
    panel.set_ylabel("delay (ns)")
    panel.set_title("Group delay, the same for both sections")

    panel = axes[0][1]
    s_a, s_b = coefficient_sensitivities(a, b, omega)
    panel.plot(frequency, s_a, label="S_a")
    panel.plot(frequency, s_b, label="S_b")
    panel.set_ylabel("sensitivity")
    panel.set_title("Coefficient sensitivities")
    panel.legend()

    panel = axes[1][0]
    colours = dict(zip(ELEMENTS[1:], ("C0", "C1", "C2", "C3", "C4", "C5")))
    for _, style, section in sections:
        for name, values in element_sensitivities(section, omega).items():
            if name in colours:
                panel.plot(frequency, values, style, color=colours[name],
                           label=name.upper() if section is chosen.equal else None)
    panel.set_ylabel("sensitivity")
    panel.set_title("Element sensitivities, G1/C1 = G2/C2 solid, G2 = 0 dashed")
    panel.legend(fontsize="small", ncols=3)

    panel = axes[1][1]
    for title, style, section in sections:
        panel.plot(frequency, summed(element_sensitivities(section, omega)), style, color="black", label=title)
    panel.set_ylabel("sum of |S|")
    panel.set_title("Summed magnitudes")
    panel.set_ylim(bottom=0)
    panel.legend()

    for panel in axes.flat:
        panel.set_xscale("log")
        panel.axvline(chosen.fc, color="grey", linewidth=0.5)
        panel.grid(True, which="both", linewidth=0.3)
    for panel in axes[1]:
        panel.set_xlabel("frequency (Hz)")
    figure.suptitle(f"Second-order low-pass, fc {engineering(chosen.fc, 'Hz')}, Q {chosen.q:g}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "sensitivity.png"
    figure.savefig(path, dpi=90)
    return path
