import math
import numbers
from dataclasses import dataclass

from .prototype import Element


class ScalingError(ValueError):
    pass


@dataclass(frozen=True)
class Scaled:
    element: Element
    value: float  # H for a series inductor, F for a shunt capacitor

    @property
    def unit(self):
        return "H" if self.element.kind == "L" else "F"


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ScalingError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def _factors(sz, sf):
    return _positive("impedance factor sz", sz), _positive("frequency factor sf", sf)


# FACTORS

def impedance_factor(gm):
    """Sz = 1/gm, so the unit termination becomes the transresistance of one cell."""
    return 1.0 / _positive("gm", gm)


def frequency_factor(fc):
    return 2 * math.pi * _positive("fc", fc)


# ELEMENTS

def resistance(r, sz, sf):
    sz, sf = _factors(sz, sf)
    # The gyrator filter paper, section IV, equation 14, prints R' = R*Sf. An impedance scale multiplies
    # resistances by Sz: with Sf the result would be in 1/s, and the paper's 545 kOhm is Sz itself.
    return r * sz


def inductance(l, sz, sf):
    sz, sf = _factors(sz, sf)
    return l * sz / sf


def capacitance(c, sz, sf):
    sz, sf = _factors(sz, sf)
    return c / (sz * sf)


def scale(elements, sz, sf):
    sz, sf = _factors(sz, sf)
    scaled = []
    for element in elements:
        if element.kind == "L":
            value = inductance(float(element.g), sz, sf)
        elif element.kind == "C":
            value = capacitance(float(element.g), sz, sf)
        else:
            raise ScalingError(f"{element.name} has kind {element.kind!r}, neither 'L' nor 'C'")
        scaled.append(Scaled(element=element, value=value))
    return scaled
